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

CHARACTERISTICS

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
