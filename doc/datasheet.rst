pawdsm datasheet
================

pawdsm is a second-order complex continuous-time delta-sigma modulator for the 500 kHz
low-IF path of a 2.4 GHz GFSK receiver, in the SKY130 process. The quadrature IF currents of
a passive mixer flow straight into the virtual grounds of the first integrators, so no VGA or
filter stands in front. A polyphase loop filter places both noise-transfer zeros at positive
frequencies, which shapes the band from 0 to +1 MHz and leaves its image unshaped. Each
channel has a StrongARM quantizer clocked at 64 MHz and a return-to-zero resistive DAC whose
range pin selects a full scale of 50 uA or 12.5 uA differential peak. A third-order CIC
decimates each bitstream by 8 to 8 MHz.

Every analog block is a hand-written transistor netlist on the kit's devices. Both first
integrators are drawn in Magic and simulated from their extraction (capacitance only). The
CIC is synthesisable SystemVerilog and is routed through the kit's stock OpenROAD flow on
sky130hd.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iip, iin, iqp, iqn
     - analog input
     - I and Q current inputs; a virtual ground at 0.9 V. A tone at +f is A cos(2 pi f t)
       into iip and A sin(2 pi f t) into iqp (Q lags I by 90 degrees), read as bi + j bq
   * - vrefp, vrefn
     - reference
     - DAC references, 1.4 V and 0.4 V
   * - clk
     - input
     - 64 MHz clock, 50 % duty; the rising edge starts a decision
   * - range
     - input
     - low selects 50 uA, high selects 12.5 uA differential peak full scale
   * - tune0 to tune3
     - input
     - capacitor code: every loop capacitor is Cnom (0.74 + 0.043 code), code 6 at tt; set
       at power-up or between packets, since a step moves charge between branches
   * - cal0 to cal3, rcp, rcn
     - input, analog
     - code pins and terminals of rcref, a replica of one loop resistor and one C1 bank for
       the code search
   * - bi, bq
     - output
     - bitstreams, valid from T/4 after the rising edge to the next one; 1 means a positive
       input

The CIC (``rtl/cic.sv``) takes clk, an active-low synchronous reset rst_n and the two
bitstreams, and gives two 11-bit two's-complement outputs yi and yq with a valid strobe once
every eight clocks. Its DC gain is 512.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 64 MHz, 50 % duty, driven from 50 ohm with 200 ps edges in every bench
   * - Clock stop
     - held low; a clock held high keeps the delay lock pumping, and the loop takes up to 44
       periods to come back (design notes, "Clock held high pumps the lock up")
   * - References
     - 1.4 V and 0.4 V, each through 50 ohm
   * - Source
     - Norton current with 20 kohm differential in parallel with 5 pF on each channel
   * - Full scale
     - 50 uA (range low) or 12.5 uA (range high), differential peak, following the
       resistors and reported, not bound

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

Characteristics
---------------

Every figure comes from ``signoff run signoff/pawdsm.toml`` (and ``signoff/int1.toml`` for
DRC and LVS) run by ``.ci/run`` in a clean clone of commit ab27e1c. The source column says
what was simulated: transistors are the schematics of every cell with int1 (both first
integrators, with their capacitor banks and rcref) extracted from its layout, its parallel
fingers merged into one device each, and every bench at the capacitor code that its own
search on rcref found; model is the real-number model on block runs of the
same netlists at the same corner; logic is the CIC's RTL or its routed netlist. Two values
give the 50 uA and the 12.5 uA range.

.. list-table::
   :header-rows: 1
   :widths: 26 12 16 16 16 14

   * - Characteristic
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Decode error of a -6 dBFS tone at +500 kHz after the CIC, against the Norton current
       and the full scale
     - at most 0.5 dB
     - 0.015 / 0.002 dB
     - 0.005 / 0.018 dB
     - 0.026 / 0.039 dB
     - transistors (tone)
   * - Sign of the decoded tone
     - +1
     - +1 / +1
     - +1 / +1
     - +1 / +1
     - transistors (tone)
   * - Power, supply and reference currents times vdd
     - at most 8 mW at tt
     - 5.48 / 5.10 mW
     - not bound
     - not bound
     - transistors (tone)
   * - Differential input impedance, DC and 0.25 to 1 MHz
     - at most 400 ohm
     - 10.7 / 3.6 ohm
     - 12.9 / 23.4 ohm
     - 13.4 / 1.3 ohm
     - transistors (zin)
   * - ota1 phase margin in the int1 loop, loaded by int2
     - at least 60 deg
     - 65.6 deg
     - 64.9 deg
     - 66.2 deg
     - transistors (int1_loop)
   * - Peak SNDR, 0 to +1 MHz without the DC bin, noise as an estimate
     - at least 68 dB
     - 73.96 / 73.08 dB
     - 73.69 / 73.08 dB
     - 74.02 / 72.87 dB
     - model (sndr)
   * - Peak SNDR in the 50 uA range, stretch
     - 74 dB, not bound
     - 73.96 dB (missed)
     - 73.69 dB (missed)
     - 74.02 dB
     - model (sndr)
   * - IM3 of two -9 dBFS tones at +450 and +550 kHz
     - at most -70 dBc (stretch -78 dBc)
     - -80.56 / -80.96 dBc
     - -75.90 / -78.08 dBc (stretch missed at 50 uA)
     - -82.42 / -84.37 dBc
     - model (im3)
   * - Image rejection at +500 kHz, untrimmed, ten mismatch samples
     - at least 35 dB
     - 61.71 to 86.69 / 53.09 to 77.92 dB
     - not run
     - not run
     - model (irr)
   * - Decoded -6 dBFS tone, model against transistors
     - at most 0.3 dB
     - 0.029 / 0.031 dB
     - 0.029 / 0.011 dB
     - 0.033 / 0.058 dB
     - model and transistors (agreement)
   * - Full scale, differential peak
     - reported
     - 50.18 / 12.76 uA
     - 45.17 / 11.47 uA
     - 56.74 / 14.44 uA
     - transistors (the tone bench's replica, benches/pulse.sp)
   * - Offset of the decoded output, untrimmed, share of full scale
     - reported
     - 0.02 / 0.13 %
     - 0.36 / 0.48 %
     - 0.20 / 0.20 %
     - transistors (tone)
   * - CIC against moving sums; unknown outputs after reset
     - 0; 0
     - 0; 0
     - no corner
     - no corner
     - logic (Icarus)
   * - CIC worst setup and hold slack at 64 MHz, slow and fast Liberty with a 5 % derate;
       detailed-route violations
     - at least 0 ns; 0
     - 5.944 ns and 0.265 ns; 0
     - in the flow
     - in the flow
     - logic (OpenROAD, sky130hd)

The int1 cell (826 by 575 um) passes DRC with the kit's KLayout deck and Magic's full rules,
matches design/int1.sp in LVS and is simulated from its capacitance extraction wherever int1
appears.

The project's own rows bound what the model and the loop fit assume: the start-up of the bias
and both OTAs' common modes, the DAC pulse start after the comparator clock (2.54 to 5.27 ns,
read 3.72 to 4.25 ns, and 3.84 and 4.42 ns at the crossings on the lock bench), each OTA's output range, the
comparator's v2 weight (0.50 to 0.62, read 0.5358 to 0.6103 at the corners from the model's
comparator runs and 0.5173 to
0.5450 over ten mismatch samples at ss_cold), int1's and int2's resonances at the searched
code against the loop fit's zeros (0.975 to 1.024 and 0.988 to 1.009, within 0.90 to 1.10),
rcref's residual at the searched code (-1.38 to 2.18 %, within 3 %), each bank switch's time
constant against its loop's (0.022 to 0.043, at most 0.1), the peak SNDR at the slow-hot
crossing (72.71 dB) and the recovery from a code step (1 period, at most 32), all in the same
CI run. The README lists them; all of
them are met.

Model against transistors
-------------------------

The model (``model/pawdsm_model.sv``) steps both channels at T/32. Each integrator is a complex
integrator with its cross-coupling (int1's delayed by a few ns) and leak, followed by a
second-order closed loop; all four are fitted per channel to the AC transfer of the block
with its loads. The OTAs' measured DC
transfer curves set how each leak grows near the swing, each comparator decides on v1
against its measured threshold curve over v2 (five levels joined by straight lines) at the
measured clock delay, and each DAC draws its measured
charge per pulse between its measured edges. The parameters come from block runs at the same
corner and mismatch sample as the row they feed. The sndr study applies the circuit noise; the
im3, irr and agreement studies run with it off, since each reads tones and their products
rather than the noise floor.

The model is held against the transistor loop outside CI by a replay and by ensembles. The
replay starts the model at each clock edge of a saved 1024-period record from the record's
own states and compares it one period later; its residual referred to the input, without the
part that follows the tone, must lie 6 dB under the record's in-band noise.

.. list-table:: Replay of saved transistor records (``make replay``)
   :header-rows: 1

   * - Record (phase 0)
     - Record's in-band noise
     - Model's residual
     - Margin
     - Decisions that differ
   * - tt, 50 uA
     - -76.4 dBFS
     - -86.6 dBFS
     - 10.3 dB
     - 0.49 %
   * - tt, 12.5 uA
     - -72.6 dBFS
     - -88.5 dBFS
     - 15.9 dB
     - 0.15 %
   * - ss_cold, 50 uA
     - -67.8 dBFS
     - -88.7 dBFS
     - 20.9 dB
     - 1.42 %
   * - ss_cold, 12.5 uA
     - -73.3 dBFS
     - -87.0 dBFS
     - 13.7 dB
     - 0.83 %

.. list-table:: Mean SNDR of a -6 dBFS tone at +500 kHz over records of 1024 periods with the tone's phase stepped
   :header-rows: 1

   * - Case
     - Transistors (``make spectrum``)
     - Model, noise off (``make model-ensemble``)
   * - tt, 50 uA
     - 71.15 +- 1.48 dB, 8 records
     - 70.42 +- 0.34 dB, 64 records
   * - tt, 12.5 uA
     - 71.01 +- 0.91 dB, 8 records
     - 69.92 +- 0.34 dB, 64 records
   * - ss_cold, 12.5 uA
     - 64.35 +- 1.35 dB, 4 records
     - 65.24 +- 0.43 dB, 64 records
   * - ss_cold, 50 uA
     - 61.80 dB, 1 record (the replay's)
     - 66.25 +- 0.37 dB, 64 records

Each mean is given with its standard error. The transistor records ran at TMAX 0.1 ns and
reltol 1e-4, and they, the replays and the model's ensembles all ran on commit fb0b2bc (a tail
for each comparator input pair). On the earlier circuit with one shared tail, four records at
0.05 ns (tt, 50 uA) read 69.63 +- 1.57 dB against 68.60 +- 0.87 dB at 0.1 ns, which settled
the step. Model and transistors differ by 1.1 standard errors at most (tt, 12.5 uA); the one
ss_cold record in the 50 uA range is a low draw, 1.5 of the model's standard deviations
(2.98 dB) under its mean.

Noise
-----

ngspice's devices are silent in transient, so the circuit noise is an estimate. The model
takes it from .noise runs of int1 and int2 with their loads (the DAC legs in their
return-to-zero state, the Norton resistor made noiseless, because it is the mixer's own
noise) and applies it as seeded samples once a period, white plus a flicker part from a bank
of first-order sections. Reference noise and clock jitter are inputs of the system and are
not included.

.. list-table:: Input-referred noise densities that the model applies (white part and flicker corner)
   :header-rows: 1

   * - Corner
     - int1, 50 / 12.5 uA
     - Flicker corner
     - int2, referred to v1
   * - tt
     - 1.85 / 1.02 pA/rtHz
     - 42 / 38 kHz
     - 29.6 nV/rtHz
   * - ss_cold
     - 1.46 / 0.83 pA/rtHz
     - 41 / 38 kHz
     - 27.4 nV/rtHz
   * - ff_hot
     - 2.15 / 1.16 pA/rtHz
     - 48 / 41 kHz
     - 30.4 nV/rtHz

In the 12.5 uA range at ss_cold, ota1 gives 63 % of int1's noise from 1 kHz to 1 MHz, the DAC
legs 29 % and Rc1 9 %; ota2 gives 64 % of int2's, R2 32 % and Rc2 4 %. The figures come from
the sndr study of the CI run named above.

Curves
------

.. figure:: sndr_amplitude.png

   Peak SNDR against the input amplitude of a +500 kHz tone, both ranges, at ss_cold (the
   worst corner) and tt. Model, eight records of 131072 periods at each amplitude, noise as an
   estimate; drawn by ``scripts/plots.py`` from the sndr runs of the CI run of commit c44c762
   (``make plots`` runs them again).

.. figure:: spectrum_ensemble.png

   Spectra averaged over the ensembles above, transistors beside the model, both ranges, tt;
   made by ``make plots`` from the ensembles of commit fb0b2bc, before RC tuning (schematic
   with int1 extracted, and the model).

.. figure:: zin.png

   Differential input impedance at DC and 0.25 to 1 MHz at the three corners, both ranges;
   schematic with int1 extracted (fingers merged), drawn by ``scripts/plots.py`` from the zin
   runs of the CI run of commit c44c762 (``make plots`` runs them again).

.. figure:: int1_loop_gain.png

   Loop gain of ota1 in the int1 loop, loaded by int2, at the three corners, worst channel and
   range; schematic with int1 extracted (fingers merged), drawn by ``scripts/plots.py`` from the
   int1_loop runs of signoff/pawdsm.toml in the CI run of commit c44c762 (``make plots`` runs them again).

.. figure:: int1_layout.png

   The int1 cell with its capacitor banks and rcref, 826 by 575 um; drawn by ``make
   layout-plot`` from the layout of commit c44c762.

Unmet and open items
--------------------

At 1.62 V and 85 C, a crossing that no locked corner reaches, ota1 keeps 0.30 to 0.45 V and
ota2 0.17 to 0.28 V of output range within 1 dB of its gain, under the 0.35 and 0.5 V of the
range rows; it stands in ``signoff/pending``. The stretch rows miss in the run of the table
above: peak SNDR in the 50 uA range at every corner (70.20 to 73.28 dB against 74 dB), and IM3
at ff_hot in the 12.5 uA range (-75.52 dBc against -78 dBc, one record); they gate nothing.
