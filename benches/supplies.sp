.param period = 15.625n
.param rangelevel = {fs_ua < 20 ? vdd : 0}
.param clockstart = 500n

* supply and references, ramped together
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0
vrp vrp 0 pwl(0 0 0.5u 1.4)
vrn vrn 0 pwl(0 0 0.5u 0.4)
rrp vrp vrefp 50
rrn vrn vrefn 50
vrange range 0 {rangelevel}

* clock from 50 ohm with 200 ps edges
vclk clksrc 0 pulse(0 {vdd} {clockstart} 200p 200p {period/2 - 200p} {period})
rclk clksrc clk 50
