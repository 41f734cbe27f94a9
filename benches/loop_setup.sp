* supply and references through 50 ohm
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrp 0 1.4
vrn vrn 0 0.4
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 0

* clock held low, so the DAC rests in its return-to-zero state
vclk clksrc 0 0
rclk clksrc clk 50

* mixer source impedance, no signal
rnri iip iin 20k noisy=0
cnri iip iin 5p
rnrq iqp iqn 20k noisy=0
cnrq iqp iqn 5p
