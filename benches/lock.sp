pawdsm lock: the delay lock from the first clock edge and the dac pulse of every period after it
.include supplies.sp

* the pulse bench's circuit, both channels holding bit 1 into bench sources at vcm
xclk vdd vss clk ck phd phz clock
xdaci vdd vss vrefp vrefn range vdd phd phz rip rin dac
xdacq vdd vss vrefp vrefn range vdd phd phz rqp rqn dac
vrip rip 0 0.9
vrin rin 0 0.9
vrqp rqp 0 0.9
vrqn rqn 0 0.9

* comparator clock load
xcmpi vdd vss ck cm cm cm cm bi comparator
xcmpq vdd vss ck cm cm cm cm bq comparator
vcm cm 0 0.9
cwck ck vss 60f

.options klu
.save v(ck) i(vrin) v(xclk.vctrl)

* The run goes on to 2.85 us so that 64 periods follow the slowest lock (0.8 us at ss, 85 C).
* At a 0.1 ns step the fast-cold pulse start wandered by 50 ps in the simulator alone, so the
* step is 0.05 ns, where it holds within 0.2 ps.
.control
set num_threads=1
tran 0.05n 2.85u 0 0.05n
wrdata lock.txt v(ck) i(vrin) v(xclk.vctrl)
quit
.endc
.end
