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
     - I and Q current inputs; a virtual ground at 0.9 V
   * - vrefp, vrefn
     - reference
     - DAC references, 1.4 V and 0.4 V
   * - clk
     - input
     - 64 MHz clock, 50 % duty; the rising edge starts a decision
   * - range
     - input
     - low selects 50 uA, high selects 12.5 uA differential peak full scale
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
DRC and LVS) run by ``.ci/run`` in a clean clone of commit RUN_COMMIT. The source column says
what was simulated: transistors are the schematics of every cell with int1 (both first
integrators) extracted from its layout; model is the real-number model on block runs of the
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
     - 0.068 / 0.039 dB
     - 0.006 / 0.011 dB
     - 0.003 / 0.022 dB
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
     - 10.9 / 4.7 ohm
     - 5.9 / 18.1 ohm
     - 8.7 / 10.2 ohm
     - transistors (zin)
   * - ota1 phase margin in the int1 loop, loaded by int2
     - at least 60 deg
     - 67.9 deg
     - 68.5 deg
     - 66.9 deg
     - transistors (int1_loop)
   * - Peak SNDR, 0 to +1 MHz without the DC bin, noise as an estimate
     - at least 68 dB
     - 73.4 / 72.4 dB
     - 68.5 / 69.0 dB
     - 71.6 / 71.0 dB
     - model (sndr)
   * - Peak SNDR in the 50 uA range, stretch
     - 74 dB, not bound
     - 73.4 dB
     - 68.5 dB
     - 71.6 dB
     - model (sndr)
   * - IM3 of two -9 dBFS tones at +450 and +550 kHz
     - at most -70 dBc (stretch -78 dBc)
     - -81.8 / -81.6 dBc
     - -80.7 / -81.6 dBc
     - -83.4 / -77.7 dBc
     - model (im3)
   * - Image rejection at +500 kHz, untrimmed, ten mismatch samples
     - at least 35 dB
     - IRR_RESULT
     - not run
     - not run
     - model (irr)
   * - Decoded -6 dBFS tone, model against transistors
     - at most 0.3 dB
     - 0.097 / 0.066 dB
     - 0.011 / 0.023 dB
     - 0.046 / 0.036 dB
     - model and transistors (agreement)
   * - Full scale, differential peak
     - reported
     - 50.23 / 12.77 uA
     - 45.29 / 11.49 uA
     - 56.68 / 14.40 uA
     - transistors (tone)
   * - Offset of the decoded output, untrimmed, share of full scale
     - reported
     - 0.18 / 0.23 %
     - 0.61 / 0.39 %
     - 0.13 / 0.08 %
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

The int1 cell (562 by 324 um) passes DRC with the kit's KLayout deck and Magic's full rules,
matches design/int1.sp in LVS and is simulated from its capacitance extraction wherever int1
appears.

The project's own rows bound what the model and the loop fit assume: the start-up of the bias
and both OTAs' common modes, the DAC pulse start after the comparator clock (2.54 to 5.27 ns,
read 3.72 to 4.27 ns), each OTA's output range, the comparator's v2 weight (0.50 to 0.62, read
0.513 to 0.584) and int2's resonance against the loop fit's zero (0.993 to 0.994). The README
lists them. One of them is missed: the weight in ten mismatch samples at ss_cold reads 0.4895
to 0.5666, and sample 5 falls under 0.50.

Model against transistors
-------------------------

MODEL_AGAINST_TRANSISTORS

Noise
-----

ngspice's devices are silent in transient, so the circuit noise is an estimate. The model
takes it from .noise runs of int1 and int2 with their loads (the DAC legs in their
return-to-zero state, the Norton resistor made noiseless, because it is the mixer's own
noise) and applies it as seeded samples once a period, white plus a flicker part from a bank
of first-order sections. Reference noise and clock jitter are inputs of the system and are
not included.

NOISE

Curves
------

CURVES

Unmet and open items
--------------------

UNMET
