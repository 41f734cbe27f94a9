pawdsm zin: input impedance at DC and at four complex tones of -15 dBFS each
.include ../design/pawdsm.sp

.include modulator_setup.sp
.param amplitude = {0.177828 * fs_ua * 1u}
.param direct = {0.3 * fs_ua * 1u}

* Norton source of four tones a channel, Q lags I by 90 degrees
iini1 nin nip sin(0 {amplitude} 250k 0 0 90)
iini2 nin nip sin(0 {amplitude} 500k 0 0 90)
iini3 nin nip sin(0 {amplitude} 750k 0 0 90)
iini4 nin nip sin(0 {amplitude} 1meg 0 0 90)
rnri nip nin 20k noisy=0
cnri nip nin 5p
iinq1 nqn nqp sin(0 {amplitude} 250k 0 0 0)
iinq2 nqn nqp sin(0 {amplitude} 500k 0 0 0)
iinq3 nqn nqp sin(0 {amplitude} 750k 0 0 0)
iinq4 nqn nqp sin(0 {amplitude} 1meg 0 0 0)
rnrq nqp nqn 20k noisy=0
cnrq nqp nqn 5p

* DC point, drawn out of the I p pin so that it lowers the peak of the four tones to 0.64 of full scale
iidc nip nin dc {direct}

* current into each pin
vmip nip iip 0
vmin nin iin 0
vmqp nqp iqp 0
vmqn nqn iqn 0

xdut vdd vss iip iin iqp iqn vrefp vrefn clk range bi bq
+ tune0 tune1 tune2 tune3 cal0 cal1 cal2 cal3 rcp rcn pawdsm

* zin moved by about 1 ohm when TMAX was halved from 0.5 ns, far inside its limit, so this
* bench keeps a step that is too coarse for the charge of each DAC pulse
.options klu
* the code search reads v(rcp) and i(vrcp), so a save list must hold them
.save v(iip) v(iin) v(iqp) v(iqn) i(vmip) i(vmin) i(vmqp) i(vmqn) v(rcp) i(vrcp)

.control
set num_threads=1
tran 1n 5u 1u 0.5n
wrdata pins.txt v(iip) v(iin) v(iqp) v(iqn) i(vmip) i(vmin) i(vmqp) i(vmqn)
quit
.endc
.end
