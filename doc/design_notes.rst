Design notes
============

Each entry is a design failure met while the blocks were sized or joined, with its cause and
the fix that is now in the netlist or bench. Every figure comes from a schematic run, either
of the product bench that is named or of a block bench run outside CI and not kept.

int1 and ota1
-------------

Dead operating point
   The common mode of int1's summing nodes is set only through Rc1, by the outputs of the
   other channel. The first operating point therefore had all four outputs at 22 mV, both
   input pairs off and the first stage floating. An 8 uA sink on each first-stage node now
   pulls the first stage low at power-up, so the outputs rise and lift the gates through
   Rc1.

Common-mode loop ringing
   The first CMFB used a plain sense pair and a 4.4 : 1 mirror from the diode to the loads,
   which placed the pole at the cmfb node near the common-mode crossover and gave 54 %
   overshoot in int1_cm. A 2.2 : 1 mirror with 40 uA in the diode and a split tail with
   10 kohm of source degeneration bring it to 14 %.

Low DC gain
   With the 13 kohm load of R2 and channel lengths of 0.3 and 0.5 um, ota1 reached only
   54.6 dB. Lengths of 1 um in the first stage and in the output PMOS, and 0.5 um in the
   output NMOS, give 63.6 dB at tt.

Output common mode across corners
   The degenerated sense pair turns the channel-length error between the CMFB diode and
   the loads into an offset of the output common mode. The diode width is set to centre it,
   and the outputs rest between 0.879 V (ff_hot) and 0.924 V (ss_cold).

int2, ota2 and the comparator
-----------------------------

Low ota2 gain
   The first ota2 reached 45 dB because its lvt PMOS folding sources (L = 0.5 um) sat near
   triode, with 0.31 V across them and 0.24 V of saturation voltage. L = 1 um and a weaker
   cascode-bias diode leave about 0.5 V across them.

ota2 output common mode at 0.82 V
   The split between the fixed and the CMFB-driven folding currents left the CMFB at the
   edge of its range. The fixed part is now W = 24 um and the controlled part 2.25 times its
   diode.

CMFB sense pairs saturating with swing
   The plain sense pairs saturated beyond about 0.15 V differential and the common mode
   drifted up with the signal. 24 kohm of res_high_po degeneration in each pair keeps them
   linear over the swing, at the cost of a common mode that spreads from 0.87 to 0.93 V over
   the corners.

Comparator hysteresis
   An SR latch of NAND gates driven straight from the StrongARM outputs loaded them
   unequally in each state, which gave about 8 mV of hysteresis, so a 1 mV input never
   toggled b. Inverters now buffer the StrongARM outputs into a NOR latch, and the offset is
   0.07 mV.

Metastable latch at the operating point
   The operating point leaves the SR latch undecided, so b moves before the first clock edge.
   Benches read the comparator only after the first decisions.

Cascode too sensitive for the planted fault
   A cascode in strong inversion (L = 0.7 um) railed one output when drawn ten times longer,
   so the loop bench read a broken amplifier instead of a lost margin. The cascodes now run
   near weak inversion (W = 40 um, L = 0.5 um), and the ten-times-longer pair only raises
   their gate-source voltage by about 0.2 V. One device alone of the pair, lengthened, puts a
   pole on one half of the path only and costs about 20 degrees from 100, so the planted
   fault lengthens the matched pair.

dac, clock and bias
-------------------

T/4 delay 50 % long at ss_cold
   The RC was charged through a weak regular PMOS and sensed by an inverter whose trip point
   rises towards the supply at ss_cold, which gave 5.87 ns. An lvt PMOS charging device, a
   balanced lvt sense inverter and fewer logic stages bring the spread to +18 % and -19 %.

Break-before-make gaps spread from 80 to 240 ps
   Regular PMOS in the gap chain slowed too much at ss_cold. The gap chain and the phase
   drivers now use lvt devices (L = 0.6 um in the chain) and give 118 to 193 ps.

Reference switches too weak
   The first lvt PMOS switch (W = 6 um) had 940 ohm at tt against the 400 ohm allowed. The
   switches are now W = 18 um PMOS and W = 5 um NMOS, at 310 ohm or less at every corner.

Pulse width short by a gate delay
   The set path of the phase latch had fewer stages than its reset path, and the latch resets
   one NAND slower than it sets. An inverter added to the set path evens the two edges.

DAC legs 1.3 % high
   Legs of 122 um measured 20.26 kohm, because the heads add to the body. The legs are now
   120.5 um long.

Stronger phd driver made the gaps worse
   Upsizing the phd driver loaded the gate before it and stretched the gap to 222 ps at tt.
   The driver was kept and the gaps were balanced with the NOR PMOS width.

Benches
-------

int2 loop crossover read at the notch
   The open I loop of int2 still sees the closed Q integrator through Rc2, which puts a
   notch in the loop gain near the 790 kHz zero. The first int2_loop deck took the first
   0 dB crossing, at 0.65 MHz, and reported 67 degrees there. The loop decks now take the
   last falling crossing, which is the amplifier's own (87 MHz and 100 degrees at tt).

Common-mode benches on an ideal bias
   The first int1_cm and int2_cm decks fed each OTA 10 uA from an ideal source, while the
   constant-gm bias gives 6.85 uA at ss_cold and 14.7 uA at ff_hot. The benches now take
   their bias currents from the bias cell on its own supply.

Loop decks probed one case only
   The first int1_loop and int2_loop decks opened the I loop in the 50 uA range alone.
   In the 12.5 uA range the return-to-zero DAC loads the summing nodes with 40 kohm
   instead of 10 kohm, which lowers int1's margin by about 1.5 degrees. The decks now open
   each channel in each range in turn and report the smallest margin (72.6 degrees at
   ff_hot in the 12.5 uA range).

Supply value read from a node in .control
   Control blocks took the supply from a .csparam named vdd. After an analysis that saves
   the node vdd, that name means the node's vector instead (0 in an AC plot), so the loop
   decks switched the range pin to 0 V when they meant vdd and ran the 50 uA range twice.
   The tone deck got the right value only because it does not save the node. The value is
   now passed as .csparam supply.
