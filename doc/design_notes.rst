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
   The operating point still finds the dead state, which the loop decks' operating-point
   check would refuse. The start-up bench ramps the supply over 1 and 1000 us at every corner
   and finds every OTA output common mode within 12 mV of vcm. A copy of ota1 without the
   sinks also started from the ramps (34 mV at worst, ff_hot), so the sinks are a guard and
   not the only way out of the dead state.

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
   and the outputs rested between 0.884 V (ff_hot) and 0.913 V (ss_cold). That spread moved
   the comparator weight (see below), so the degeneration is now 2.4 kohm instead of
   10.2 kohm and the outputs rest between 0.894 and 0.905 V (int1_loop operating point,
   schematic).

Common-mode overshoot with the DAC conducting
   int1_cm loaded the summing nodes with the return-to-zero DAC only. That load is purely
   differential and leaves the summing-node common mode floating. In the conducting half each
   summing node sees its legs to a reference (5 kohm in the 50 uA range, 20 kohm in the
   12.5 uA range), so C1 loads the output common mode, and the overshoot rose to 18.4 % at
   tt and 19.6 % in the 12.5 uA range. The bench now steps vcm in both DAC states and both
   ranges and reports the worst. The sense resistors became the kit's 0.69 um device (same
   204 kohm, less than half the area and its capacitance, 6.2 % in the return-to-zero state
   alone) and the bypass capacitors across them grew from 7 by 7 to 20 by 20 um, which leads
   the sensed common mode past the resistors' pole. The worst case is now 9.8 % on the schematic (ff_hot,
   conducting, 12.5 uA range) and 16.1 % with int1 extracted (ff_hot, CI run), where the
   wiring adds about 1 pF to each output. The larger bypass capacitors load each output by about
   0.8 pF, which costs about 2 degrees of int1_pm.

Resistors of the drawn cell
   The layout generator draws res_high_po only at the kit's fixed widths. Every resistor of
   int1 and ota1 uses those devices now, each with the length that gives the old value
   within 0.5 % at tt (Rc1: four 2.85 um segments of 164.25 um in series).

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

Output common mode of ota2 and the comparator weight
   The comparator's two input pairs share one clocked tail, so its v2 weight follows the
   difference between the output common modes of ota1 and ota2. ota2's degenerated sense
   pairs left its outputs between 0.870 V (ss_cold) and 0.946 V (ff_hot), against 0.884 to
   0.913 V for ota1, and the weight read 0.60 at tt, 0.48 at ss_cold and 0.69 at ff_hot
   (v1 threshold at v2 = +-50 mV, comparator alone at the measured common modes). Separate
   tails for the two pairs still gave 0.50 to 0.64. ota2 now senses its common mode with
   two 500 kohm resistors and a plain pair against vcm, and most of the folding current is
   under CMFB control (fixed part 5 um, controlled part 28 um), so the mirror-ratio error over
   the corners is a small share. Its outputs rest between 0.895 and 0.900 V and the weight
   reads 0.586, 0.548 and 0.594. The loop fit keeps its worst peak SQNR at 69.5 dB or more
   for weights from 0.50 to 0.62 (70.6 dB at 0.60), which the threshold row bounds.

CMFB of ota2 ringing
   The plain sense pair raised the common-mode loop gain, and int2_cm read 16.7 % at tt and
   22.0 % at ff_hot. Bypass capacitors of 15 by 15 um across the sense resistors bring it to
   5.7 % and 11.0 %.

ota2 headroom
   At ff_hot the PMOS cascodes had 0.14 V over saturation at rest, while the folding sources
   had 0.41 V to spare, and at ss_cold the NMOS sinks kept 0.048 V. A stronger cascode-bias
   diode (1 um instead of 0.5 um) moves about 0.2 V from the folding sources to the cascodes,
   and a weaker NMOS cascode-bias diode (0.42 by 1.2 um) lifts the sinks. At rest the PMOS
   cascodes now keep 0.34 to 0.36 V over saturation, the NMOS cascodes 0.34 to 0.61 V, the
   sinks 0.08 to 0.17 V and the controlled folding sources 0.10 to 0.17 V (operating point of
   the int2 loop deck at tt, ss_cold and ff_hot).

ota2 range at 1.62 V and 85 C
   At the crossed corners with 1.62 V and 85 C, ota2's output range within 1 dB of its gain
   falls to 0.17 V (res/cap low) and 0.28 V (res/cap high) differential, against 0.60 to
   0.65 V at the locked corners. There the cascode-bias diode leaves the PMOS cascodes only
   10 to 14 mV over saturation at rest, because the diode's source-gate voltage grows faster
   with temperature than the cascodes' and the whole supply loss comes out of the cascodes.
   A first attempt biased the cascodes from a replica stack (a 2 um PMOS under a 10 um diode)
   and doubled the controlled folding sources and their CMFB diodes. It raised the cascodes'
   margin there to 0.13 to 0.15 V and the range to 0.25 to 0.27 V, and kept 0.68 to 0.77 V at
   the locked corners, but the output common mode then spread from 0.886 to 0.904 V against
   ota1's 0.893 to 0.906 V, which moves the comparator weight towards both ends of its
   tolerance, and int2_cm rose to 11.6 % at ff_hot. It is not taken, and the case stands in
   ``signoff/pending``. On the tuned circuit the crossings read 0.28 V (ss, res and cap high)
   and 0.17 V (ff, low) for ota2 and 0.42 and 0.32 V for ota1 (ota1_curve and ota2_curve,
   signoff sim). A second attempt shifted the cascode-bias diode by a resistor drop from the
   constant-gm current and made the folding sources six times wider, with cascoded CMFB
   diodes; in its runs ota2's range rose to 0.69 V or more at the locked corners but int2_cm
   read 25.5 % at ff_hot against 20 % (0.52 and 0.36 V at the two crossings), because the
   wider folding sources put about 2 pF on the CMFB node, and it was not taken either.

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

DAC pulse start at the crossed corners
   The T/4 delay was an RC sensed by an inverter. The res_high_po and MIM product spreads
   from 2.03 ns at ff, -40 C, res/cap low to 3.72 ns at ss, 85 C, res/cap high (the
   resistor's temperature coefficient adds to the corner), and with the logic after it the
   pulse started 2.70 to 5.43 ns after the comparator clock there (0.01 ns step), against
   the 2.54 to 5.27 ns that the loop fit covers. No resistor of the kit has a temperature
   coefficient that would offset it, so the delay now follows the clock period. The RC
   charges through a PMOS current source whose gate vctrl comes from a delay lock: a replica
   of two delays, each followed by a six-stage stand-in for the latch and drivers, is timed
   against the falling clock edge, and a pump with a steady leak sets vctrl. The pulse starts
   3.73 to 4.25 ns after the clock over tt, ss_cold, ff_hot and both crossings above, and the
   lock settles within 0.64 us of the first clock edge (ss, 85 C), 0.22 us at ss_cold.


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

int2 resonance at 638 kHz
   The long record of the transistor loop (``make spectrum``, 1024 periods, tt) read 66.7 dB
   (50 uA) and 65.8 dB (12.5 uA), more than 3 dB under the loop fit's 71.3 dB, with its excess
   noise between 750 kHz and 1 MHz, where the second noise-transfer zero belongs. A complex AC
   run of int2 alone (positive-frequency drive of its v1 inputs, outside the repository) put
   int2's resonance at 638 kHz at tt, 513 kHz at ss_cold and 813 kHz at ff_hot, 0.80 to 0.81
   of 1/(2 pi Rc2 C2) at each corner; the same int2 with an ideal amplifier of gain 5e4 reads
   785 kHz. The loop fit with the zeros at the measured 197 (int1, with the mixer's 20 kohm)
   and 638 kHz averages 68.5 dB over 1024-period records instead of 73.0 dB, and 70.2 dB
   instead of 71.3 dB over 32768 periods (``python3 model/loopfit.py --tone --zeros 197e3
   638e3``); a Q of 3.5 with the zero kept at 790 kHz costs nothing measurable (72.3 dB), so
   the place of the zero is what matters, not its depth.

   Cause: ota2's gain-bandwidth in place, not its DC gain. v2 over the summing-node voltage
   is 55 at 10 kHz and falls as one pole from about 500 kHz, to 3.2 at 10 MHz, so the
   gain-bandwidth is about 30 MHz. With A(s) = GBW / s the summing node carries v2 s / GBW,
   and the conductance G = 1/R2 + 1/Rc2 that meets it draws a current that looks like a
   capacitance G / GBW, about 0.45 pF, in parallel with each 2 pF C2. The integrator then
   acts as 2.45 pF: its gain and its resonance both fall to 0.81. The earlier reading, that
   the 35 dB DC gain moved the zero, was wrong: finite DC gain moves it by 1/A, under 2 %.
   G / GBW goes as the load capacitance over gm times the resistors, so with gm from the
   constant-gm bias the share is the same at every corner, as measured.

   Fix: C2 drawn at 28 by 28 um (about 1.6 pF), so that C2 plus G / GBW is 2 pF. In the same AC
   run the resonance reads 785, 638 and 1000 kHz at tt, ss_cold and ff_hot, and the
   magnitude of v2 at 100 kHz, 3 MHz and 10 MHz lies within 1.3 % of the ideal amplifier's
   at tt, so the integrator's gain is restored with its zero. A shorter Rc2 (81.6 kohm,
   l = 250.1 um) moved the zero alone and left the gain 19 % low, and was not taken. The
   bench int2_res (int2 with its comparator loads, complex AC) and the row int2_resonance now
   hold the zero to 0.9 to 1.1 of the loop fit's, over which the loop fit's worst peak SQNR
   stays at 69.5 dB or more (69.8 dB at 0.9, 69.6 dB at 1.1, 70.4 dB at 1.0; 32768 periods,
   three corners, three pulse delays). int1's resonance reads 197 kHz against 211 kHz (complex AC
   of the extracted int1 with the mixer's 20 kohm); the loop fit with the zeros at 197 and
   785 kHz gives 72.5 dB over 32768 periods, so the drawn int1 is left as it is for now (see
   "int1 resonance at 198 kHz").

int1 resonance at 198 kHz
   A complex AC run of int1 in place (outside the repository, tt, a +f Norton drive of 1 A
   into each summing node with the mixer's 20 kohm and 5 pF, both DAC cells in their
   return-to-zero state, int2's R2 into its held summing nodes) put the peak of v1 at:

   - 211.06 kHz with ota1 as an ideal amplifier of gain 1e5 and the schematic's Rc1 and C1,
     which is the design's 1/(2 pi Rc1 C1): Rc1 and C1 on the kit's models are right;
   - 207.55 kHz with ota1's schematic, -1.7 %: ota1's finite gain-bandwidth against the
     summing-node conductance, the effect that moved int2's zero, here small since C1 is
     about 10 pF; without the mixer's 20 kohm the extracted cell reads 200.28 instead of
     197.76 kHz, and without the DAC cells it reads the same;
   - 197.76 kHz with int1 extracted, a further -4.7 %. The extraction holds 506 to 513 fF
     between each summing node and the output that its own C1 meets (sip to v1in and the
     three like it), in parallel with C1's 8 MIM units: the wiring of the C1 array adds
     about 5 % to C1. With those four capacitors taken out of the extracted netlist the
     peak returns to 207.65 kHz, so they account for all of the layout's share.

   The cure is the one that int2 took: draw C1 about 6 % smaller (units near 24.1 um
   instead of 24.85 um), so that the MIM units, the array's wiring and ota1's share make the
   design's C1, which restores int1's gain (which the same parasitic lowers by 5 %) together
   with its zero. It was made when int1 was redrawn with its capacitor banks (RC tuning, "int1's
   resonance below 211 kHz with the banks drawn").

OTA range bounds after the int2 repair
   The ota1_range and ota2_range rows took their bounds from the largest v1 and v2 of a
   -3 dBFS record at ff_hot (0.278 and 0.389 V) made before int2's capacitors were resized.
   The resize raised int2's gain by 1.23, and the -6 dBFS records at tt moved v2 from 235-237
   to 256-271 mV and v1 from 201 to 201-212 mV. Both bounds are now the old swings times 1.23,
   rounded up: 0.35 V for ota1 and 0.5 V for ota2. The OTAs give 0.60 to 0.70 V and 0.60 to
   0.64 V at the locked corners (ota1_curve and ota2_curve, signoff sim at tt, ss_cold and
   ff_hot). A new -3 dBFS record at ff_hot was started and stopped unfinished after
   about 80 minutes to leave the machine to CI, so the bounds rest on that scaling.

RC tuning
---------

Every loop capacitor (C1, C2 and ota1's Miller capacitors) is a fixed part and four binary
branches on the code tune[3:0], and each bench finds its code from rcref (benches/rc_search.sp).
The entries below are the failures met while the banks, rcref and the searches were built. The
figures name their runs: schematic runs, and extracted runs of the redrawn int1.

int1's resonance below 211 kHz with the banks drawn
   With units of 14.09 um (fixed part) and 14.0 um (branches), Cnom 9.37 pF on the MIM model
   alone, the extracted int1 resonated at 202.84 kHz at tt and code 6 (int1_res, code forced).
   The array's wiring between each summing node and its own output adds to C1, as it did in the
   cell before the banks (197.76 kHz there). Units of 13.8 and 13.71 um (Cnom 8.99 pF) give
   211.06 kHz extracted (int1_res at tt, searched code 6, ratio 1.0003). This is also the C1
   resize that the earlier entry "int1 resonance at 198 kHz" called for.

rcref read int1's state through the wiring
   The first drawn rcref, its bank a fifth bank in the C1 array, read 200.2 ns at code 6 with
   int1 unpowered and 210.1 ns inside int1_res (+4.9 %), and a negative RC product while the
   bench's Norton drive was on during the search. Its summing net ran beside v1qp in every
   channel and in the left trunks (177 fF of its 928 fF, extraction). A vss track now separates
   rcref's bank from the C1 banks in every channel and rcref's trunks run outermost, so that both
   contexts read the same. Every AC source of a deck that runs the search is declared at zero and
   raised after it.

The code search read nothing in decks with a save list
   The search reads v(rcp) and i(vrcp) in its own AC runs. A deck's .save list holds for every
   analysis, so in the tone, zin, spectrum and int1_cm decks those vectors were missing, and the
   search printed code 0 and a residual of -100 % without an error (a small deck of rcref with a
   save list, tt). Those decks now save both vectors, and the search stops the run with an error
   when it reads no RC product.

int2's bank and the part that ota2 adds
   ota2's finite gain-bandwidth adds (C2 + CL)(1/R2 + 1/Rc2)/gm to C2, about 0.44 pF at tt, so a
   fixed part of 1.07 pF left int2 at 778.6 kHz (int2_res at tt, code 6, ratio 0.9855). The part
   that ota2 adds also grows with every branch, so branches of 86 fF step the effective
   capacitance about 13 % more steeply than the code's 0.043 of 2 pF (with the code forced at
   tt: +4.7 % at code 0, -3.6 % at code 15). Units of 76 fF with a fixed part of 1.107 pF follow
   the code within 0.2 % at tt, but at the corners' searched codes int2 then read 0.959 to 1.036
   of 790 kHz, since neither ota2's gm nor the comparators' gate capacitance tracks the loop's
   resistors and MIM units. The steeper 86 fF steps offset that and read 0.988 to 1.009, so they
   are kept, with a fixed part of 1.045 pF (790.7 kHz at tt, code 6).

Bank switches sized from a pessimistic resistance
   The switches were first sized for 628 ohm per 10 um of the native device at ss, 1.62 V, 85 C
   and an int2 closed loop of 1.6 to 2.5 ns. In place the device reads 315 ohm per 10 um and
   int2's closed loop 2.3 to 4.3 ns, so 32 um for int2's largest branch gave 0.0185 of its time
   constant. int2's switches are now 2 to 16 um (0.039 at ss, 85 C, switch bench). int1's stay
   at 10 to 80 um (0.0276 at tt), since int1's summing node carries the mixer and the DAC.

Uneven code steps of rcref
   rcref's branches of one and two units carry proportionally more track capacitance than those
   of four and eight (their inner-plate tracks run the whole row), so its steps run 3.5 to 4.6 %
   (extracted at tt: 142.59 ns at code 0, 192.83 ns at code 6, 258.08 ns at code 14). The worst
   residual is therefore just over half the largest step, 2.18 % at ss, 85 C against the
   rc_residual bound of 3 %.

A resistor snake that touched vdd once the ota1 rows moved
   The redrawn ota1 shorted outn to vdd in LVS. The resistor placement chose its column phase
   with abs(fmod(offset, 1.6)) < 0.01, and fmod(8.0, 1.6) returns 1.5999..., so the 16-run
   snakes of the sense resistors stood on the wrong columns, where a metal3 stub met a vdd
   source stub of the longer row b. The phase now comes from round(offset / 0.8) modulo 2. The
   old layout had escaped by placement only.

An int1_res operating point without int2's feedback
   With int2's summing nodes held by sources at vcm, ota2 had no feedback and every operating
   point of int1_res fell back to a transient operating point, 1 to 2 minutes each with int1
   extracted. int2 now closes its own loop, with R2 ending on its own summing nodes, and the bench
   takes about 75 CPU-seconds at tt.

Code-step recovery read through a tone-period window
   The code-step bench first judged the decoded tone over windows of one tone period (16
   decimated samples, 2 us with the CIC's memory), so no window fitted between the reference and
   the first step. Half-period windows with only the mean removed rippled by +-0.8 dB. The tone,
   its image and DC are now fitted over the samples before the first step, the image and DC are
   removed from the whole record, and the level is read over windows of four decimated samples,
   which ripple by less than 0.2 dB (code_step at tt, 50 uA, schematic).

The drawn banks too slow for CI, and taken out for a while
   The redrawn int1's extraction holds 696 MOSFET fingers (320 of them native bank switches)
   and 1268 capacitors, against 288 and 346 for the cell before the banks, and on this
   machine's CI the tone and zin transients ran 1.6 to 1.8 times longer than the untuned
   ones, which took CI past its CPU bound. The tuning was taken out (commit 97fd9da) until
   the transients were cut. Redrawing the switches with at most six fingers each (76 native
   fingers) took a tone deck stopped at 1.2 us from 630 to 501 CPU-seconds, not enough.
   Since every finger is a device of its own to ngspice, and fingers in parallel are one
   device, the modulator's benches now simulate int1 with its parallel fingers merged
   (layout/merge_fingers.py; CPU bound entry under "Benches"): 113 MOSFET instances instead
   of 696. The tuned tone deck at tt, 50 uA took 519 CPU-seconds on Magic's netlist and
   217 s on the merged one, run side by side; the untuned tone deck on its merged netlist took
   169 s beside 220 s for the tuned one, so the banks still cost their transients 1.3
   times, and a tuned tone deck now costs less than the untuned one on Magic's netlist did.
   The fewer-finger redraw was not kept, since merging leaves the finger count without cost.

The crossings and the temperature drift of the code (``make crossings``)
   ``make crossings`` ran outside CI on commit c44c762, with the delay of int1's cross-coupling
   described below (model, int1 extracted with its fingers merged, one record a sweep point as
   in CI). Peak SNDR and IM3 at the crossings of the passives, each at the code that its own
   search found:

   ======================================  ====  ================  ================
   Case                                    Code  50 uA             12.5 uA
   ======================================  ====  ================  ================
   ss, 1.62 V, 85 C, res and cap high      1     73.87 dB          72.71 dB
   same, IM3                               1     -72.36 dBc        -73.78 dBc
   ff, 1.98 V, -40 C, res and cap low      14    73.68 dB          72.65 dB
   same, IM3                               14    -85.78 dBc        -89.14 dBc
   ======================================  ====  ================  ================

   And with the code searched at the other end of the temperature range, run at the
   corner's own temperature (search at -40 C, run at 85 C, and the reverse):

   ===========================================  ====  ==========  ==========
   Case                                         Code  50 uA       12.5 uA
   ===========================================  ====  ==========  ==========
   ss, 1.62 V, res and cap high, searched at    2     73.45 dB    72.36 dB
   -40 C, run at 85 C
   ss_cold (-40 C), searched at 85 C            1     73.91 dB    73.35 dB
   ff, 1.98 V, res and cap low, searched at     14    73.27 dB    72.30 dB
   -40 C, run at 85 C (ff_hot)
   ff, -40 C, searched at 85 C                  12    73.62 dB    72.99 dB
   ===========================================  ====  ==========  ==========

   Every case holds the sndr row's 68 dB by 4.3 dB or more and the im3 row's -70 dBc; the IM3
   at the slow-hot crossing (-72.36 dBc) is the closest, one record, which scatters by several
   dB. The first run, on commit 7ef78cd before the delay, read peak SNDR within 0.25 dB of
   these and IM3 within 3.6 dB (-72.46 dBc at the slow-hot crossing), but left one case
   unmeasured: ss_cold in the 12.5 uA range with the code found at 85 C (code 1, the smallest
   capacitors, at the lowest temperature), where the model's fit of int1 missed the AC transfer
   by 50.3 % at 224 kHz, int1's complex resonance, against its 30 % limit, so the model did not
   run. The 50 uA run of the same case fitted within 7.0 per cent, and the transfer itself was
   not broken: the two ranges read 3.87e4 and 3.80e4 at 1 MHz and the same phase within 1.3
   degrees from 1 to 70 MHz. The fit bounded int1's leak (loss) at zero or above, and in the
   12.5 uA range it wanted a negative one: with the bound taken away, the same fit read loss
   -9.69e3 per second and missed by 7.2 % at worst (+1.61e3 in the 50 uA range). Every 12.5 uA
   case of the CI run of 85c6426 had also sat on the bound (int1 loss under 1e-22 per second),
   within the 30 % there. A negative leak would be a right-half-plane pole of int1's resonator
   near 1.5 kHz, and the model's leak grows as the OTA runs out of gain near its swing, the
   growth of a positive leak, so freeing the bound alone would have modelled its growth with
   the wrong sign.

   The negative leak is the fit's stand-in for a lag of the cross-coupling. Near the resonance
   only the cross term's phase there matters, and a delay cross in it, w (1 - s cross), damps
   the resonator by about -w^2 cross. The fit of int1 and the model now carry that delay
   (measure/fit.py, model/pawdsm_model.sv, where the cross term reads the other channel's v1
   less cross times its slope). On the AC runs of the CI run of 7ef78cd and of the failed case
   it reads 6.3 to 7.9 ns, 0.5 to 0.6 degrees at 211 kHz, with the leak +1.17e4 to +1.37e4 per
   second in the 12.5 uA range and +2.26e4 to +2.43e4 in the 50 uA range, the difference being
   the DAC legs that the wide range keeps at rest; every worst residual falls to 5.7 to 9.1 %
   (12.7 % and 50.3 % before in the 12.5 uA range, 6.8 % before at tt, 50 uA). The failed case
   then reads 73.35 dB (12.5 uA) beside 73.91 dB (50 uA), and at tt the model reads 73.96 /
   73.08 dB of peak SNDR and agreement 0.029 / 0.031 dB, against 74.01 / 73.09 dB and 0.029 /
   0.020 dB without the delay (signoff sim, int1 extracted).

   Both runs of ``make crossings`` ended with an error after printing every figure: the target
   counted exactly 16 figure lines, and signoff sim also prints the cases of the rows that are
   set at 85 C (sndr_slow_hot), 19 and 20 lines here. The target now fails where a case's
   command exited without its figure, and wants at least the 16 lines.

Delay lock and recovery
-----------------------

The delay lock is shown by benches/lock.sp, the pulse bench's circuit run for 64 periods past
its lock, and leaving normal operation by benches/recovery.sp, one event a run under a tone.
The figures below are schematic runs with int1 extracted (``signoff sim``).

Lock time spread 27-fold by the delay's sensitivity to vctrl
   The lock settles to 10 ps of its final pulse start in 219 to 281 ns at the locked corners
   (250 ns at tt), in 125 ns at ff, 1.98 V, -40 C with res and cap low, and in 781 ns at ss,
   1.62 V, 85 C with res and cap high. Read from each settling curve, the lock's gain per
   period is about 1.0 to 1.1 at the cold fast cases and 0.06 at the slow-hot crossing,
   because the delay's slope against vctrl changes about 27-fold over the cases while the
   pump's charge per period does not. A higher pump gain would take the fast-cold lock past
   deadbeat towards a hunt. A diode-connected PMOS pump (4 by 0.5 um) in place of the pump
   resistor, meant to make the charge follow the slope, gave 969 ns at the slow-hot crossing
   and moved the fast-cold pulse start 0.65 ns earlier, and was not taken. The pulse start
   stays within 4.08 to 4.42 ns during the slow lock, inside the loop fit's window, so the loop
   runs normally while it settles. The row dac_lock_time_slow_hot (500 ns) is missed and stands
   in ``signoff/pending``. A pump whose gain follows the delay's slope is still to be built.

Simulator wander of the pulse start at 0.1 ns
   At TMAX 0.1 ns the pulse start at the fast-cold crossing wandered by 50 ps from period to
   period and the lock measure found no lock. At 0.05 ns it holds within 0.2 ps, so the
   wander was numerical, and the lock bench runs at 0.05 ns. At tt the lock time read 250 ns at
   0.1, 0.05 and 0.025 ns (the last with reltol 1e-4, since the default aborted with a
   timestep too small), and the start spread 5.45, 8.40 and 6.08 ps against its 50 ps bound.
   The width spread read 3.72, 7.61 and 3.07 ps, so it has not converged and bounds nothing
   yet; it stands in ``signoff/pending``. The pulse bench, which the tone bench also runs as
   its replica, keeps its 0.1 ns step and its 1.85 us run.

Clock held high pumps the lock up
   The phase detector is a NAND of the replica edge and the clock, so while the clock is held
   high the pump stays on. In the recovery runs vctrl rose to 1.54 to 1.87 V during a 1.5 us
   stop and came back only through the leak resistor, 44 periods after the restart at ss_cold
   (23 at tt, 13 at ff_hot), and the tone read 1.4 to 9.7 dB low meanwhile because every DAC
   pulse started late. The recovery figure read 26 periods at ss_cold on the committed ota2
   and 34 on a trial ota2 (below the 32-period bound and over it). A clock stopped low leaks
   vctrl to 0.10 V, and the lock is back within 8 to 10 periods. The datasheet asks for the
   clock to be stopped low. Bounding each pump window, by a third NAND input from the clock
   delayed by about 0.6 T and inverted, is the fix still to be built.

Recovery events
   The recovery bench runs one event a run: a +6 dBFS input for 1.5 us, a switch of the range
   pin under a -6 dBFS tone of the 12.5 uA range (so that neither range is overloaded), the
   clock held high or low for 1.5 us, and the supply ramp with the clock running. The decoded
   tone is judged against its level before the event, times the ratio of the full scales for
   the range switch, and the power-up against the level that the run settles to, which must
   lie within 2 dB of the Norton current over the full scale. At tt in the 50 uA range the
   overload read 26 periods, the clock held high 10, held low 26, the power-up 18 and the
   range switch 2 in either direction; the overload read 26 again at TMAX 0.05 ns. The
   power-up case of the CI row has not been run at half its step, and no event has been run
   at a tighter reltol, so the recovery figures stand converged in TMAX for the overload
   alone. No run
   found int1 in its dead operating point; during the power-up ramp its output common modes
   sat at 20 to 50 mV only while the supply was under 0.72 V. A run costs 8 to 12
   CPU-minutes, so CI runs the power-up at tt (row power_up_recovery) and ``make recovery``
   runs every event at every locked corner. The runs at ss_cold and ff_hot named in these notes
   were made on a trial ota2 that was not taken (overload 18 and 26, held low 18 and 10,
   power-up 18 and 2 periods), and ``make recovery`` has not been run on the committed tree.

The threshold bench repeated the model's comparator runs
   The threshold bench found each corner's comparator weight from a deck of its own, while the
   model's sndr study runs both comparators at the same corner for its own threshold curves.
   At tt the two read 0.5851 and 0.5848. The comparator_weight rows now read the model's I and
   Q weights, and the threshold bench runs only the mismatch samples at ss_cold, which no model
   run covers.

Real-number model
-----------------

int1's fit missed the transfer at the slow-hot crossing
   At ss, 1.62 V, 85 C with res and cap high the second-order closed loop
   1 / (1 + s tau + (s lag)^2), fitted from 10 kHz to 70 MHz on the extracted int1, missed the
   transfer by 32 % at 63 MHz in both ranges (19 % at tt, 26.5 % at ss_cold), against the fit's
   30 % limit. The measured closed loop peaks to 1.40 at 63 MHz with -82 degrees, which a third
   pole fits to 15 % only. The DAC and input current that flows through C1 straight into ota1's
   finite output impedance gives the closed loop a zero in the right half-plane. int1's closed
   loop is now (1 + s zero) / (1 + s tau + (s lag)^2), fitted with the rest over the same band,
   and worst residuals read 5.3 % at tt, 7.7 % at ss_cold and 9.4 to 9.7 % at the slow-hot
   crossing (model block run int1_small_signal, int1 extracted). The 30 % limit is unchanged. A
   band ending at 50 MHz still missed by 8 to 12 % and would drop the peaking that sets how far
   int1 has settled at the next decision. With the zero, Verilator's split C++ ran the model's
   step fifteen times slower, since its functions were no longer inlined, so the model is built
   into one file.

OTA transfer curves stepped gmin at every point
   signoff runs ngspice in its HSPICE compatibility mode, in which every point of the open-loop
   DC sweep of ota1 (common-mode loop closed) and of ota2 failed Newton from its neighbour and
   went through dynamic gmin stepping (622 and 316 times in one tt run); without that mode the
   same sweep converges at once. The curves now come from a slow ramp of the gate difference up
   and back down (2 ms each way, 250 points between 90 % of each rail, found by a coarse ramp),
   whose mean cancels the amplifier's lag. Against the DC sweep, the largest difference of the
   differential output is 0.15, 0.11 and 0.34 mV for ota1 and 0.08 to 0.09 mV for ota2 at tt,
   ss_cold and ff_hot; a ramp up alone of 2 ms reads 7.2 mV, and up and down over 1, 2 and 4 ms
   0.14, 0.06 and 0.08 mV. ota1's curve costs 5.8 CPU-seconds instead of 124 at tt.

Comparator thresholds from predicted ramps
   The comparator deck ran three ramps (8, 1 and 0.25 mV steps) at each of the five v2 levels.
   It now takes the levels from the middle outwards and starts each at the 1 mV ramp about a
   threshold predicted from the levels already found, falling back to the coarse ramp where the
   comparator does not turn inside it. A first cut with 6 mV windows fell back at two levels at
   ff_hot, and its failed measures printed error lines that stop the run; the deck now measures
   a rise only where the bit is low after the settling decisions and high at the end. The
   thresholds lie within 0.21 mV of the old deck's (fine step 0.25 mV) at tt, ff_hot and one
   mismatch sample, and the weight is unchanged to four digits, in 10 transients instead of 15.

DAC charge over eight periods
   Reading the DAC charges over eight periods instead of sixteen kept each charge within
   0.02 %, but the sum of the two polarities changed sign and the model's peak SNDR at ss_cold
   (50 uA) moved from 70.22 to 69.58 dB, so the lock or the pulse still creeps within the record
   and sixteen periods stay. On the tuned loop (RC tuning, below) the pulse start at the slow-hot
   crossing still rose by about 10 ps a period at 0.37 us, so the run is repeated with 0.8 and
   then 1.6 us of settling wherever it drifts.

IM3 at ff_hot and the comparator's bent threshold curve
   The im3 study at ff_hot was run with each comparator's thresholds on their fitted straight
   line (bench parameter threshold_line, weight 0.6103) against the measured curve. One record
   of two -9 dBFS tones scatters from -74.9 to -83.8 dBc with any small change of the
   parameters, so eight records with the second tone's phase stepped by 45 degrees were
   averaged: 50 uA -77.76 dBc on the curve and -77.89 dBc on the line, 12.5 uA -78.84 and
   -77.91 dBc, with standard errors near 0.4 dB. The bend does not set the IM3 at ff_hot. The
   -83.4 against -74.9 dBc that prompted the question are two single records within that spread,
   and the im3 row stands on one record.

Replay residual of 37 mV on int1's first-order closed loop
   The first replay of the tt, 50 uA record (``make replay``) left a v1 residual of 37 mV rms
   at the next edge, against 94 mV rms of v1 itself, and 9.4 % of the model's decisions
   differed from the transistors'. The residual followed the bits of the period before
   (+24 mV a bit) and of the period itself (-21 mV a bit). Two causes were found. The model
   took its ideal integrator state from the slope of v1, while each DAC pulse leaves charge on
   the summing nodes that is still flowing into C1 at the next edge (s1 reads -11 mV there
   after a pulse that lifted it to +23 mV), and the single closed-loop pole missed the peaking
   of ota1's further poles: int1's transfer stands 1.3, 1.7 and 2.1 times over the one-pole fit
   at 31, 50 and 70 MHz. The replay now takes x1 = v1 + s1 / beta1 from the saved summing
   nodes, and each closed loop is second order, 1 / (1 + s tau + (s tau2)^2), fitted to 70 MHz
   for int1 (tau 2.17 ns, tau2 2.33 ns at tt) and to 20 MHz for int2. The residual fell to
   1.6 mV rms and 0.24 % of decisions.

Tone held at its first value in the model's testbench
   The first model records read -26 dB SNDR with the I bits' mean at 0.5. Declarations with an
   initial value inside the testbench's loops (``real time_now = ...``) had static lifetime,
   so they were set once and the tone stood still as a DC input. The values are now assigned
   in the loop.

Model decisions read through a continuous assignment
   The bits written by the testbench were all zero. The model runs a whole record inside one
   initial block, without time advancing, so its ``assign`` of the decisions to output ports
   was never evaluated. The testbenches now read the decision state of the model.

The slow-hot sweep overwrote the ss_cold sweep of the datasheet's curve
   The model writes each sndr sweep to build/model/sndr_CORNER_RANGE.txt for the datasheet's
   curve. The sndr_slow_hot row runs the ss_cold corner at 85 C, so its sweep replaced that of
   ss_cold itself in the 12.5 uA range, and scripts/plots.py stopped on the CI run of 7ef78cd:
   the file held sndr_12dbfs_db = 64.677 where ss_cold's run had printed 64.36. A run at
   other settings than its corner's now adds them to the file's name (sndr_ss_cold_temp_85_…,
   model/run.py, with a test), and the curve is drawn from the CI run of c44c762.

Word-valued parameters in the sign-off header
   The model bench's studies are chosen by a parameter (study = "sndr"), which signoff also
   writes into the header that the bench's decks include, as ``.param study=sndr``. ngspice
   takes the word for an undefined parameter and stops. The command reads its study from
   SIGNOFF_STUDY, so ``model/spice.py`` includes a copy of the header with such lines
   commented out.

Mismatch samples railed int2 in the model's AC runs
   With the clock held, the loop has no DC feedback, and in a mismatch sample int2 amplified
   the offsets until its outputs rested 0.29 V from vcm, where the operating-point check
   stopped the run. The int1 and int2 decks now hold the comparator inputs near zero with a
   DC servo on the bench side, whose kilofarad capacitors keep it out of the AC and noise runs.

The DC servo forced false operating points in mismatch samples of the tuned loop
   In the CI run of commit 85c6426, 15 of the 20 image-rejection runs (tt, ten samples, both
   ranges) stopped at the operating-point check: 5 in int1_small_signal and 10 in
   benches/mismatch_ac.sp, each with one ota1's outputs near 0.63 V. The operating point of
   sample 1 held that channel's summing nodes at -0.315 and 6.198 V: the servo, a plain 0.1 S
   transconductance, forced its current through them, and Newton took that solution. It is a
   solution of the bench, not of the circuit, and a 60 mV common-mode kick into the outputs in
   a transient from it came back to it. Which samples find it depends on the draws, not on the
   netlist form: over seeds 1 to 10 at tt, 50 uA, Magic's netlist fell into it at seed 9 and
   the merged one at seeds 1, 2 and 6 (an operating point alone, signoff's .spiceinit).

   The servo current is now bounded, 10 uA tanh(v / 1 mV): 10 mS at zero, and at most a fifth
   of the 50 uA full scale, so it cannot force such a state. On the thirty cases of seeds 1 to
   10 (Magic's netlist, the merged one, and the merged one without mult, whose mismatch is two
   to four times too wide) every ota1 output then settled within 0.038 V of vcm, and the cases
   that had settled before moved by less than 0.1 mV. A 100 uV knee (0.1 S at zero, as before)
   still let the case without mult rail (0.88 V); a 10 mV knee passed all thirty as well.
   benches/mismatch_ac.sp reports the servo current through the same expression.

Aborted transients ended with code 0
   ngspice gave up on a transient with "Timestep too small" and still ended with code 0, so a
   half-run deck could have been read. ``model/spice.py`` now fails such a run.

Comparator weight under mismatch at ss_cold
   The threshold bench with ten mismatch samples at ss_cold read 0.4895 to 0.5666 on the
   comparator whose two input pairs shared one tail, and sample 5 missed the 0.50 bound of the
   project row comparator_weight_mismatch (nominal 0.513, sigma 0.021 over the samples). The
   comparator's small input pairs (3 and 1.8 by 0.35 um) were the first suspect, but the
   first attempt below rules them out as the main cause.

   Attempt 1, not taken: both input pairs four times wider (12 and 7.2 um, the ratio kept), in
   a copy of the tree, threshold bench only. The nominal weight rose to 0.600 (tt), 0.579
   (ss_cold) and 0.617 (ff_hot), and the ten ss_cold samples read 0.543 to 0.639, two of them
   over the 0.62 bound. Four times the area left the spread about as wide (sigma near 0.026),
   so the input pairs' own mismatch is not what sets it.

   A diagnostic run, also in a copy and not a design change, held the comparator inputs at the
   nominal ss_cold common modes (0.9059 and 0.888 V) instead of each sample's own. The ten
   weights then read 0.504 to 0.551 (sample 5: 0.5096 instead of 0.4895), so about half of
   the spread comes from the difference between ota1's and ota2's output common modes in each
   sample, which the two pairs' shared tail turns into a weight, and the rest from the
   comparator itself. Each pair on its own tail, or a closer common-mode match between the
   OTAs under mismatch, is the repair that these runs point to.

   Attempt 2, taken: each input pair on its own clocked tail. Tails of 2.5 and 1.5 um (in
   the pairs' 0.6 ratio) gave a nominal weight of 0.512 (tt), 0.457 (ss_cold) and 0.550
   (ff_hot), and eight of the ten ss_cold samples found no rising decision in the coarse ramp.
   Tails of 2.2 and 1.8 um give 0.5851, 0.5361 and 0.6104, and the ten ss_cold samples 0.507
   to 0.5499 (sigma 0.0109, half the shared tail's), all inside 0.50 to 0.62 (threshold bench,
   ``signoff sim ... threshold`` at each corner and with ``--samples 10`` at ss_cold, int1
   extracted). design/comparator.sp holds these tails.

   The separate tails bend the threshold curve: at ss_cold the local weight is 0.5775 between
   the v2 levels next to zero and 0.475 between the outer ones (0.4 V), because the v2 pair
   draws only its own tail's current however far it is driven. The shared tail's curve was
   nearly straight there (0.500 to 0.5225, the same bench on the comparator of commit
   08450fd; an earlier note gave 0.525 to 0.659, which no run on record supports). The 12.5 uA
   range keeps v2 within a quarter of the 50 uA range's swing, so it works at the inner slope,
   while the straight line over the five levels reads 0.536. The model therefore no longer
   takes one weight: its comparator decides on v1 against the measured threshold at five v2
   levels (-0.4 to 0.4 V), joined by straight lines (``model/quantizer.py``,
   ``decide`` in ``model/pawdsm_model.sv``), and the mismatch bench takes the inner slope
   for its small signals. The model's rows, the transistor ensembles and the replays were run
   again on the changed comparator; their figures are in the README.

ota1 noise against the budget
   A .noise run of ota1 alone read 8.6 nV/rtHz at 1 MHz at tt against the 8 nV/rtHz of the
   noise budget. The model now takes the noise of int1 with its loads instead (ota1, the DAC
   legs in their return-to-zero state and Rc1, referred to the Norton current), and ota1 gives
   about 63 % of it at every corner. The sndr row carries that noise, so the budget's figure
   for ota1 alone no longer stands as an item of its own.

Benches
-------

Start-up operating point through the transient fallback
   At ss_cold the start-up bench's operating point failed dynamic gmin, true gmin and source
   stepping and ended in ngspice's transient operating point. The .ic on the steady copy's bias
   nodes held tt values (ns 0.14 V against 0.106 V at ss_cold) while the rest was solved. The
   same values as a .nodeset converge by gmin stepping to the copy's own state, with identical
   figures (current_ratio 1, cm_offset_v 0.012063 V in both ramps), and a short transient of the
   same netlist takes 14 CPU-seconds instead of 121.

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

SNDR fitted through a rectangular window
   measure/spectrum.py took the tone's amplitude and the mean by a plain average over the
   record and read the noise of the rest through a Blackman-Harris window. The plain average
   also removed the rectangular window's leakage of the shaped noise at the tone bin and at
   DC, and the windowed spectrum of the rest then showed that missing leakage beside the tone
   and DC as noise: the 12.5 uA long record read 46.5 dB, and its windowed noise bins alone
   about 67 dB. The tone and the mean are now fitted by least squares weighted with the same
   window, and the band noise is scaled back by the share of white noise that this fit leaves
   in the band. The record reads 65.8 dB, and a test record with second-order shaped noise
   (tests/test_spectrum.py), which the old fit read about 1 dB low over 8192 samples and
   12 dB low over 1024, reads within 0.5 dB of its shaping.

Transients on a 0.5 ns step
   The transient benches gave only a print step of 0.5 ns, which ngspice also takes as the
   largest internal step. At that step the replica read 48.90 uA instead of 49.4 uA and tone
   read a decode error of 0.19 to 0.21 dB at tt in the 50 uA range. Every transient now gives
   TMAX explicitly, set where halving it moves each figure by less than a tenth of its
   margin.

Decode error put down to the summing nodes
   The first results blamed the tt decode error (0.21 and 0.30 dB) on the movement of the
   summing nodes during each DAC pulse. That movement scales with the pulse current, yet the
   12.5 uA range read worse. On the 0.5 ns step the same cells reproduce 0.19 to 0.21 dB and
   on TMAX 0.1 ns they read 0.03 dB, so the error came from the step.

zin without its DC point
   zin was taken at 250 to 1000 kHz only, while the specification bounds it from 0 Hz. A DC
   current of 0.3 of full scale is now drawn out of the I p pin, against the common peak of
   the four tones, and the DC point is the mean voltage over the mean current in the window.
   The loop leaves up to about 0.2 mV of mean differential voltage at the summing nodes even
   without a DC input, which gives the DC point a scatter of a few ohms.

IM3 at ff_hot after the comparator's separate tails
   The CI run of commit 1c87e1a read the model's IM3 at ff_hot as -74.94 dBc in the 50 uA
   range and -78.33 dBc in the 12.5 uA range, against -83.4 and -77.7 dBc in the CI run of
   commit f88b8d8. The im3 study at ff_hot and 50 uA, run by ``signoff sim`` outside CI, read
   -83.39 dBc on commit 08450fd (the circuit of f88b8d8) and -74.94 dBc on commit ea0d6fc;
   the only change to the circuit or the model between them is commit fb0b2bc, which gave
   each comparator input pair its own tail and made the model decide on the measured
   threshold curve, whose local weight falls off at large v2 (0.6104 over the whole swing at
   ff_hot). Commit 1c87e1a leaves the figure as it was (-74.94 dBc on both). The im3 row
   (-70 dBc) holds with 4.9 dB to spare and the stretch row (-78 dBc) is missed at ff_hot in
   the 50 uA range. Which of the two parts of fb0b2bc moves the figure, the comparator or the
   model's curved threshold, has not been run down; an im3 run with the model given a
   straight threshold line of the same weight would separate them.

CI over its bound
   CI on commit 925f2db took 97 min 40 s and 608 CPU-minutes on eight cores against its
   60-minute bound. The model bench ran the comparator and DAC blocks of each mismatch
   sample for its irr study, and the mismatch bench ran the same blocks again for the
   image_rejection_estimate row (20 runs, 70 min of run time). The row now takes its figure
   from the irr study, which calls the mismatch bench's estimate on its own block runs.

   Every model run simulates its blocks before the model runs, and the planted polarity
   fault runs the six sndr runs two at a time (signoff gives each of the three faults two
   of the eight cores), so the block time counts twice. The blocks of one sndr run at tt,
   50 uA (int1 extracted), timed in CPU seconds by a script outside the repository that
   calls the model's block functions on that run's header and netlist, took 341.9 s on
   commit ea0d6fc: 151.5 s for the two transfer curves, 125.0 s for the comparator
   thresholds with their operating point and clock delay, 56.1 s for the DAC charges and
   9.3 s for the integrators. Three changes of commit 1c87e1a cut that to 215.4 s (57.2,
   93.1, 56.0 and 9.1 s) with the same figures:

   - The open-loop DC sweep of ota1 needs gmin stepping at every point: ngspice's Newton
     iteration does not converge from the neighbouring point within any iteration limit
     (5000 tried) while ota1's common-mode loop is closed, and converges at once with the
     loop opened (diagnostic runs outside the repository, ota1 schematic alone). Each
     point's cost then grows with the circuit. int2's amplifiers, C2 and Rc2 meet v1 only
     through int2's summing nodes, which the deck holds at the virtual ground, and the
     comparators meet v1 and v2 only with their gates, so the curve decks leave them out and
     keep int2's input resistors into the held nodes (a test holds them equal to the
     design's). ota1's sweep took 46.6 CPU-seconds instead of 131.8 s at tt (104.5 s with
     int2 kept and only the comparators left out), and the curves are the same to 1 uV at
     tt, ss_cold and ff_hot where both cover the drive.
   - The comparator decks take TMAX 400 ps instead of 100 ps (see Convergence): 80 s
     instead of 112 s for comparator_pair alone.
   - The model finds the interval of each transfer-curve table by walking from the one
     that the channel's last call found, instead of bisecting from the ends. The interval
     is unique on a rising table, so the bits are the same (three records of 131072
     periods, -6 and -1 dBFS and the im3 pair, compared file to file), at 1.4 s instead of
     2.5 s of CPU a record. One function over tables indexed by the OTA, in place of one
     function each, gave the same bits but ran ten times slower in Verilator, so the two
     stay.

   The DAC charge run keeps its 0.4 us for the delay lock: the pulse start settles to
   within 5 ps after 17 to 19 periods at tt, ss_cold, ff_hot and a mismatch sample, which
   leaves too little to cut, and at reltol 1e-3 (instead of 1e-4) the pulse start still
   drifted. TMAX 0.2 ns saves nothing there (54 s against 56 s).

   CI on commit 1c87e1a then took 53 min 3 s and 323 CPU-minutes, within the bound, on this
   session's machine, where the tone runs took 5.8 min against 10.7 min in the 925f2db run,
   so part of the difference is the machine's. The spec items took 2185 s, set by the six
   agreement runs (9.1 to 9.7 min each, each with its transistor tone run), which signoff
   starts after the other model runs because it starts runs in the order of the rows; the
   faults took 949 s, set by the polarity fault's six sndr runs two at a time (5.3 min the
   longest); these run times are wall time from the folders' file times, with as many
   runs as cores. CI on commit 3ab8a4a (the same circuit, benches and model) took 52 min
   46 s and 318 CPU-minutes and gave the same figures. The remaining block cost of a model run is, in CPU seconds, the comparator
   thresholds (93 s with their operating point and clock delay), the two curves (57 s) and
   the DAC charges (56 s).

CI over its CPU bound: the same deck run again in every case
   CI on commit 85fd7f7 ended green in 41 min 21 s of wall time but 292 CPU-minutes, over
   the 220 CPU-minutes in which it must fit to land on a two-core machine. The cpu_seconds.txt
   files of its 38 model runs summed to 161 CPU-minutes, and most of it was the same
   simulation made again. Each study at a corner and range (sndr, im3, agreement) ran its own
   block runs of identical decks on an identical netlist; the comparator decks, which the
   range pin does not reach, ran again for each range, and so did those of each mismatch
   sample; each model run verilated the same sources (10 s); and each agreement run repeated
   the tone bench's transistor run at its corner and range (355 to 392 CPU-seconds each,
   37 CPU-minutes over the six). The files of the duplicated runs were compared byte for byte in that run
   (comparator, DAC and integrator outputs of the sndr and im3 studies at tt, 50 uA; the
   comparator outputs of mismatch samples 3 and 7 in both ranges) and were identical.

   Fix: a deck run that the model or the tone bench makes goes through a shared run
   (model/spice.py). The first run of a digest of all that ngspice reads (the deck, the
   header without comments, the netlist without comments, every project file that they
   include, the ngspice binary) stores what it wrote in build/deck_runs, and every later
   run of the same digest waits on its lock and copies the files, after which every parse and
   check runs as before. A run parameter that no input names (fs_ua in the comparator
   decks) is left out of the digest, so both ranges share those runs. An entry lists its
   files and sizes, and one with a file missing runs again, as in the sign-off's copy of the
   project for a planted fault, which takes only small untracked files. The tone bench
   became a command (benches/tone.py) that runs the same deck through the same function as
   the agreement study (model/cic.py, tone_run), and the model binary is built once a
   build. A tone run at tt, 50 uA through the command gave the figures of the deck bench to
   the last digit (error 0.0254 dB, power 5.47707 mW, pulse start 4.024 ns), and the model's
   studies at tt in the 50 uA range after it read the same sndr (73.28 dB), im3 (-80.84 dBc),
   agreement (0.0496 dB) and image rejection (57.25 to 85.84 dB) as the CI run of 85fd7f7,
   with the agreement's tone and the sndr study's blocks taken from shared runs
   (signoff sim, int1 extracted).

   CI on commit c642fd1, with the shared runs, took 33 min 32 s and 223.6 CPU-minutes (221.1
   user, 2.6 system), still over the bound; its six tone runs were 3890 of them. The tone
   deck carried a replica of both dac cells and their clock cell, on its own supply, for the
   full scale and the pulse edges: the same circuit as benches/pulse.sp, which the pulse rows
   already run at the crossings. With the replica taken out, the tone deck at tt, 50 uA took
   243 CPU-seconds against 384 s with it, the two run side by side. The tone bench now runs
   benches/pulse.sp at its corner and range (52 s), which gained the full-scale measures, and
   decodes against its full scale. The replica there sees the comparator clock loaded by
   both comparators and the wire, as in the loop, and averages the last 16 periods instead
   of 128; at tt, 50 uA it reads a full scale of 50.1815 uA (50.2359 in the tone deck) and a
   pulse start of 3.943 ns (4.024 ns), and the decode error becomes 0.0062 dB (0.0254 dB),
   since the tone's bench clock no longer drives the replica's clock cell as well. Halving
   TMAX to 0.05 ns moves the full scale to 50.1459 uA (0.07 %, 0.006 dB of decode error
   against a tenth of its 0.49 dB margin) and the pulse start to 3.941 ns (signoff sim and
   the pulse deck alone, int1 extracted). The decks that did not set one thread
   (threshold_op, the loop decks) now do: this ngspice is built with OpenMP and runs two
   threads unless told. CI on commit 031756b then took 28 min 26 s and 184.0 CPU-minutes
   (181.6 user, 2.4 system), green.

   The transients that hold int1 spend most of their time in int1's extraction: Magic
   writes every finger and every capacitor unit as an instance of its own (288 MOSFET
   fingers where the schematic has 40 devices), and ngspice evaluates each one at every time
   point. Fingers in parallel are one device, so layout/merge_fingers.py turns each group
   with the same model, size, gate, bulk and diffusion nets into one instance with m = N
   (and the kit's mult = N, which its mismatch terms divide by), keeps the diffusion areas
   and perimeters of each net side, merges capacitor units with the same plates and sums
   parallel wiring capacitors; signoff/pawdsm.toml simulates that netlist
   (``extracted``), which the sign-off matches to the schematic before each run, and
   signoff/int1.toml keeps Magic's own. The tone deck at tt, 50 uA took 143 CPU-seconds on
   the merged netlist against 227 s on Magic's, the two run side by side on the same
   36.5k time points, and read power 5.47688 mW (5.4769 mW), full scale 50.1815 uA and a
   decode error of 0.0245 dB (0.0062 dB; the decoded tone of one short record moves by
   this much when the step sequence changes, against a tenth of its 0.49 dB margin).

   Magic's own ``ext2spice merge conservative`` was tried first and not kept: it writes the
   merged device with M = N but gives it the summed diffusion area of the whole net (an ad of
   120 um^2 on a 1.6 um finger), which ngspice multiplies by N again. The first merge of the
   tuned int1 also stopped on a perimeter that Magic writes with a scale suffix (1.18544k);
   layout/merge_fingers.py now reads SPICE suffixes, with a test.

Convergence
-----------

Each transient's TMAX and reltol come from the runs below (schematic, tt, KLU, one thread).
A figure counts as converged when halving TMAX, or tightening reltol tenfold, moves it by less
than a tenth of its margin to its limit. The tone decode error is given for the window that
the bench uses (1.0 to 3.0 us, one tone period); windows that start 0.25 us apart scatter by
about 0.015 dB.

.. list-table::
   :header-rows: 1

   * - Run
     - Range
     - TMAX
     - reltol
     - error_db
     - full scale
     - pulse start
     - CPU
   * - tone
     - 50 uA
     - 0.5 ns
     - 1e-3
     - 0.190 dB
     - 48.90 uA
     - 3.45 to 3.74 ns
     - 489 s
   * - tone
     - 50 uA
     - 0.2 ns
     - 1e-3
     - 0.019 dB
     - 49.50 uA
     - 4.00 ns
     - 671 s
   * - tone
     - 50 uA
     - 0.1 ns
     - 1e-3
     - 0.031 dB
     - 49.39 uA
     - 3.95 ns
     - 678 s
   * - tone
     - 50 uA
     - 0.05 ns
     - 1e-3
     - 0.036 dB
     - 49.46 uA
     - 3.96 ns
     - 1222 s
   * - tone
     - 50 uA
     - 0.1 ns
     - 1e-4
     - 0.034 dB
     - 49.44 uA
     - 3.94 ns
     - 1318 s
   * - tone
     - 12.5 uA
     - 0.1 ns
     - 1e-3
     - 0.044 dB
     - 12.562 uA
     - 3.90 ns
     - 798 s
   * - tone
     - 12.5 uA
     - 0.05 ns
     - 1e-3
     - 0.039 dB
     - 12.572 uA
     - 3.86 ns
     - 1194 s
   * - tone
     - 12.5 uA
     - 0.1 ns
     - 1e-4
     - 0.070 dB
     - 12.570 uA
     - 3.84 ns
     - 1589 s

These runs used the cells of the first cut (before the common-mode, ota2 and delay-lock
changes). tone keeps TMAX 0.1 ns with the default reltol: halving TMAX moves the error by
0.006 dB (50 uA) and 0.005 dB (12.5 uA), and reltol 1e-4 moves it by 0.003 and 0.026 dB, all
under a tenth of the 0.44 dB margin, at half the run time. The pulse start moves by 0.05 ns at
most and power by 0.001 mW. A replica run gave the same full scale to seven digits with KLU
and with the default solver. KLU breaks .noise, so noise decks must keep the default solver.

zin keeps TMAX 0.5 ns (print step 1 ns). Its figure is limited by the loop's own
low-frequency noise rather than the step: 3.31 ohm at 0.5 ns, 4.31 ohm at 0.25 ns and 9.66 ohm
at 1 ns (50 uA), against a tenth of the margin of about 38 ohm. int1_cm read 11.799 % at
0.5 ns and 11.797 % at 0.25, 0.125 and 0.0625 ns and with reltol 1e-4, and int2_cm 0.000 %
in every run (first-cut cells), so both keep TMAX 0.25 ns. The start-up bench gave the same
current_ratio and cm_offset_v to every printed digit with TMAX halved and quartered. The
pulse bench read 3.962 ns at TMAX 0.05 ns and 3.981 ns at 0.1 ns (tt, 85 C), so it keeps
0.1 ns.

code_step (the capacitor code stepped up one code and back under a -6 dBFS tone) keeps the
tone bench's step, TMAX 0.1 ns with the default reltol. On the tuned circuit at tt, 50 uA
(signoff sim on commit 6ff1ebb, int1 extracted with its fingers merged, and the same deck run
by hand with TMAX halved and with reltol 1e-4), recovery_periods read 1 in all three runs,
against a bound of 32, and so did each step's own counts (tone within 0.5 dB after 0 periods,
output common modes within 0.1 V after 1 and 0 periods). The largest output common mode from
vcm after the step up read 24.8, 24.8 and 24.5 mV, after the step down 19.0 mV in all three,
and before the steps 10.5, 10.5 and 10.6 mV. The halved step took 700 CPU-seconds and the
tighter reltol 1081 s.

The long record (``make spectrum``) uses TMAX 0.1 ns and reltol 1e-4. A record of 1024
periods at tt took about 24 minutes with no more jobs than cores, so about that in CPU time.
The figures near 180 CPU-minutes that these notes gave before were the wall time of records
run with more jobs than cores. Single records at each step, tt, -6 dBFS at +500 kHz, int1
extracted, after the int2 repair:

.. list-table::
   :header-rows: 1

   * - TMAX, reltol
     - 50 uA
     - 12.5 uA
   * - 0.1 ns, 1e-4
     - 71.72 dB
     - 71.19 dB
   * - 0.05 ns, 1e-4
     - 65.35 dB
     - 74.03 dB

One record cannot decide: it holds 16 bins from 0 to +1 MHz, and records that differ only in
the tone's starting phase scatter by about 2.5 dB. ``make spectrum`` therefore runs an
ensemble of phases on the same circuit (commit 6050da6's cells, tt unless named):

.. list-table::
   :header-rows: 1

   * - Ensemble
     - Records
     - Mean
     - Standard error
     - Lowest
   * - 50 uA, 0.1 ns
     - 8 (0 to 315 deg)
     - 68.60 dB
     - 0.87 dB
     - 64.56 dB
   * - 50 uA, 0.05 ns
     - 4 (0 to 270 deg)
     - 69.63 dB
     - 1.57 dB
     - 65.35 dB
   * - 12.5 uA, 0.1 ns
     - 8 (0 to 315 deg)
     - 68.86 dB
     - 0.75 dB
     - 65.39 dB
   * - ss_cold, 12.5 uA, 0.1 ns
     - 4 (0 to 270 deg)
     - 63.96 dB
     - 2.07 dB
     - 60.25 dB

The two steps differ by 1.0 dB in the mean, within the 1.8 dB standard error of the
difference, so TMAX 0.1 ns stands for the long record; the step moves single records by
several dB in either direction (65.35 dB at phase 0 against 72.83 dB at 0.1 ns, 72.90 dB at
phase 90 against 67.56 dB). The 12-record difference cannot resolve a tenth of the 68 dB
row's margin, which is why the SNDR row is judged on the model, held against these records by
the replay (``make replay``).

The ensembles above ran on the comparator whose input pairs shared one tail. With a tail for
each pair (commit fb0b2bc), ``make spectrum`` ran again on the same step, the records side by
side on the eight cores (one ngspice run a core; about 65 CPU-minutes a record at tt with all
eight cores busy), and the model's ensemble (``make model-ensemble``, 64 records, noise off)
beside it:

.. list-table::
   :header-rows: 1

   * - Ensemble (TMAX 0.1 ns, reltol 1e-4)
     - Transistor records
     - Transistors: mean, standard error, lowest
     - Model, noise off (64 records)
   * - tt, 50 uA
     - 8 (0 to 315 deg)
     - 71.15 dB, 1.48 dB, 65.49 dB
     - 70.42 +- 0.34 dB
   * - tt, 12.5 uA
     - 8 (0 to 315 deg)
     - 71.01 dB, 0.91 dB, 66.63 dB
     - 69.92 +- 0.34 dB
   * - ss_cold, 12.5 uA
     - 4 (0 to 270 deg)
     - 64.35 dB, 1.35 dB, 61.07 dB
     - 65.24 +- 0.43 dB
   * - ss_cold, 50 uA
     - 1 (0 deg)
     - 61.80 dB
     - 66.25 +- 0.37 dB

Model and transistors differ by 0.5, 1.1 and 0.6 standard errors of the difference in the
three ensembles. The single ss_cold record in the 50 uA range, kept for the replay, lies 1.5
of the model ensemble's standard deviations (2.98 dB) under its mean, so it is a low draw of
the kind the ensembles are there to see through, and it decides nothing alone. Against the
shared tail the transistor means moved by +2.6 dB (50 uA), +2.2 dB and +0.4 dB, which is
1.5, 1.8 and 0.2 standard errors of each difference: no more than a hint that the steeper
inner slope of the new threshold curve helps. The replays of the phase-0 records leave the
model's residual 10.3 and 15.9 dB (tt, 50 and 12.5 uA) and 20.9 and 13.7 dB (ss_cold) under
each record's in-band noise, with 0.49, 0.15, 1.42 and 0.83 % of the decisions differing.

The threshold bench first ran the integrators through its transient at the default reltol.
It moved its thresholds by up to 6.7 mV when its step was halved from 100 to 50 ps, and a
25 ps step aborted. The cause was reltol, not the step: a threshold read to 0.25 mV cannot
come from node voltages that may err by 1 mV a step. The comparator and its DAC load alone,
at the common modes of the tt operating point (0.8991 and 0.8912 V), gave:

.. list-table::
   :header-rows: 1

   * - reltol
     - TMAX
     - threshold at v2 = -0.4 V
     - weight
     - CPU
   * - 1e-3
     - 100 ps
     - 221.125 mV
     - 0.5540
     - 195 s
   * - 1e-3
     - 50 ps
     - 226.125 mV
     - 0.5656
     - 324 s
   * - 1e-3
     - 25 ps
     - ramp at v2 = 0 did not carry the decisions from 0 to 1
     - none
     - 445 s
   * - 1e-3
     - 12.5 ps
     - 221.875 mV
     - 0.5576
     - 881 s
   * - 1e-5
     - 100, 50, 25 and 12.5 ps
     - 221.625 mV
     - 0.5569
     - 355 to 991 s
   * - 1e-6
     - 100 ps
     - 221.625 mV
     - 0.5569
     - about 1300 s

At reltol 1e-5 every threshold is the same to the fine ramp's 0.25 mV at each step, and
reltol 1e-6 changes nothing, so the bench keeps TMAX 100 ps and reltol 1e-5. The weight
moves by less than 0.0005 against a tenth of its 0.013 margin at ss_cold. The integrators
are needed only for the common modes, so benches/threshold.py takes them from an operating
point and runs the transient without them: 4.3 CPU-minutes a corner instead of more than 20
(the full deck at 50 ps and the default reltol hit signoff's 20-minute limit).

At reltol 1e-5 the step is set by the error control through each decision, not by TMAX, so
TMAX was raised to cut the CPU time of the threshold runs that each model run makes. The
comparator_pair deck of the model (both comparators and their DAC loads, five v2 levels,
three ramps each) on the tt header of a model run, int1 extracted, read the same ten
thresholds to the fine ramp's 0.25 mV at TMAX 100, 200, 400, 800 and 1600 ps, in 111.6,
91.9, 80.3, 77.8 and 74.8 CPU-seconds. At ss_cold, ff_hot and two tt mismatch samples,
100 and 400 ps read the same forty thresholds but one, which moved by one 0.25 mV step
(sample 2, q, v2 = +0.4 V). The threshold bench at ss_cold, nominal and its first two
mismatch samples, read weights 0.5361, 0.5255 and 0.5171 at 100 ps and 0.5359, 0.5255 and
0.5172 at 400 ps, against a tenth of the 0.017 margin of its lowest sample. Both decks now
take TMAX 400 ps.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at twelve crossings of the ranges that
the specification allows: ss and ff at 1.62 V and 85 C and at 1.98 V and -40 C, each with
res/cap high and low, sf and fs at 1.8 V and 27 C, and tt with res/cap high and low. int1
is extracted from its layout and the other cells are schematics. The threshold bench, added
with its converged step, ran at the crossings after the other benches, on the same circuit.
The tone and zin benches were not run at the crossings. After int2's capacitors were resized
for ota2's gain-bandwidth, int1_loop, int2_loop, int1_cm, int2_cm, startup and the new
int2_res ran again at every crossing, and their columns hold those runs; the pulse, OTA
transfer-curve and threshold benches hold no int2 capacitor (the threshold bench takes only
the operating point of the integrators) and were not rerun. The last column divides int2's
resonance by that of the same int2 with ideal amplifiers (gain 5e4) and C2 at its 2 pF
design value, at the same crossing (an AC run outside the repository).

.. list-table::
   :header-rows: 1

   * - Crossing (process, supply, temperature, res/cap)
     - int1_pm (deg)
     - int2_pm (deg)
     - int1_cm (%)
     - int2_cm (%)
     - pulse start (ns)
     - startup ratio
     - cm offset (V)
     - ota1 range (V)
     - ota2 range (V)
     - comparator weight
     - int2 resonance (kHz)
     - over the ideal amplifier
   * - ss, 1.62 V, 85 C, high
     - 68.3
     - 105.1
     - 7.6
     - 4.0
     - 4.25
     - 1.00
     - 0.009
     - 0.42
     - 0.28
     - 0.538
     - 598
     - 0.991
   * - ss, 1.62 V, 85 C, low
     - 66.2
     - 104.0
     - 16.0
     - 7.3
     - 4.04
     - 1.00
     - 0.012
     - 0.30
     - 0.17
     - 0.523
     - 1021
     - 0.998
   * - ss, 1.98 V, -40 C, high
     - 70.6
     - 105.8
     - 6.3
     - 1.7
     - 3.97
     - 1.00
     - 0.011
     - 0.96
     - 1.14
     - 0.538
     - 639
     - 0.991
   * - ss, 1.98 V, -40 C, low
     - 68.2
     - 104.7
     - 12.3
     - 7.1
     - 3.87
     - 1.00
     - 0.012
     - 0.88
     - 1.02
     - 0.529
     - 1095
     - 1.007
   * - ff, 1.98 V, -40 C, low
     - 67.8
     - 105.4
     - 13.7
     - 8.7
     - 3.80
     - 1.00
     - 0.009
     - 0.91
     - 1.04
     - 0.570
     - 1061
     - 0.995
   * - ff, 1.98 V, -40 C, high
     - 69.8
     - 106.6
     - 7.0
     - 2.4
     - 3.88
     - 1.00
     - 0.009
     - 0.98
     - 1.15
     - 0.575
     - 618
     - 0.981
   * - ff, 1.62 V, 85 C, low
     - 66.1
     - 104.4
     - 15.7
     - 9.7
     - 3.90
     - 1.00
     - 0.008
     - 0.33
     - 0.17
     - 0.569
     - 991
     - 0.991
   * - ff, 1.62 V, 85 C, high
     - 67.8
     - 105.8
     - 8.4
     - 5.5
     - 4.13
     - 1.00
     - 0.006
     - 0.45
     - 0.27
     - 0.578
     - 579
     - 0.981
   * - sf, 1.8 V, 27 C, typical
     - 67.4
     - 105.6
     - 8.3
     - 4.5
     - 3.96
     - 1.00
     - 0.009
     - 0.74
     - 0.71
     - 0.555
     - 780
     - 0.989
   * - fs, 1.8 V, 27 C, typical
     - 68.5
     - 104.1
     - 12.7
     - 8.7
     - 3.93
     - 1.00
     - 0.008
     - 0.64
     - 0.55
     - 0.560
     - 790
     - 1.002
   * - tt, 1.8 V, 27 C, high
     - 68.8
     - 105.5
     - 7.3
     - 3.8
     - 3.98
     - 1.00
     - 0.008
     - 0.75
     - 0.72
     - 0.561
     - 611
     - 0.990
   * - tt, 1.8 V, 27 C, low
     - 66.7
     - 104.1
     - 14.3
     - 9.4
     - 3.87
     - 1.00
     - 0.010
     - 0.62
     - 0.54
     - 0.552
     - 1048
     - 1.000

Every stability, common-mode, start-up, pulse and comparator-weight figure holds at every crossing
(weight 0.523 to 0.578 against 0.50 to 0.62), and int2's resonance lies at 0.981 to 1.007 of
the ideal amplifier's, inside the 0.9 to 1.1 that the loop fit tolerates. The cases that came closest are
kept as rows where a locked corner reaches them through ``at``: dac_pulse_start_slow_hot and
dac_pulse_start_fast_cold (the two crossings where the plain RC delay missed or nearly missed
its bound) and int1_cm_low_supply (ff, 1.62 V, 85 C, res/cap low, 15.7 %). The worst int1_cm
(16.0 %, ss at 1.62 V, 85 C, res/cap low) has no locked corner that reaches it. Both OTAs
lose output range at 1.62 V and 85 C (ota1 0.30 to 0.45 V, ota2 0.17 to 0.28 V differential),
against the 0.3 and 0.4 V that the ota1_range and ota2_range rows ask at the locked corners
(the largest differential v1 and v2 of a 512-period record of the transistor loop at -3 dBFS,
50 uA range, ff_hot, int1 extracted: 0.278 and 0.389 V). It stands in ``signoff/pending``.

The comparator weights in the table are those of the comparator whose two input pairs shared
one tail. After each pair got its own tail, the threshold bench ran again at all twelve
crossings (``signoff sim`` with the crossings as extra corners of a configuration outside the
repository, int1 extracted): the weight reads 0.5461 (ss, 1.98 V, -40 C, res/cap low) to
0.6139 (ff, 1.62 V, 85 C, res/cap high), inside 0.50 to 0.62 at every crossing, with the
ff crossings at 1.62 V and 85 C closest to the upper bound (0.6086 and 0.6139). The local
weight between neighbouring v2 levels runs from 0.4925 to 0.6387 over the crossings.

