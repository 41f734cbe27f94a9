# pawdsm

pawdsm is a second-order complex continuous-time delta-sigma modulator in the SkyWater
SKY130 process, for the 500 kHz low-IF path of a 2.4 GHz GFSK receiver. The quadrature IF
currents of a passive mixer flow straight into the virtual grounds of the first integrators.
A polyphase loop filter places both noise-transfer zeros at positive frequencies (211 and
790 kHz), so the band from 0 to +1 MHz is shaped and its image is not. Each channel has a
StrongARM quantizer clocked at 64 MHz and a return-to-zero resistive DAC whose range pin
selects a full scale of 50 uA or 12.5 uA differential peak. A third-order CIC decimates each
bitstream by 8.

Every analog block is a hand-written transistor netlist on the kit's devices (design/). The
CIC is synthesisable SystemVerilog (rtl/cic.sv).

## Block diagram

```
  iip,iin ---+--> int1 I --v1I--+--> int2 I --v2I--> comparator I --> bi
             |       Rc1 x      |       Rc2 x             |
  iqp,iqn ---+--> int1 Q --v1Q--+--> int2 Q --v2Q--> comparator Q --> bq
             ^                                            |
             +---- dac I, dac Q <----- bi, bq ------------+
  vrefp, vrefn --> bias (vcm, bias currents), dac
  clk --> clock --> ck (comparators), phd and phz (DAC phases)
  range --> dac (0: 50 uA, 1: 12.5 uA)
```

Each comparator decides on y = v1 + 0.6 v2 with two input pairs, which forms the
feed-forward sum. The DAC conducts from T/4 to 3T/4 of each period, so int1 settles for a
quarter period before the next decision.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iip, iin, iqp, iqn | analog input | I and Q current inputs, virtual ground at 0.9 V |
| vrefp, vrefn | reference | 1.4 V and 0.4 V DAC references |
| clk | input | 64 MHz clock, rising edge starts a decision |
| range | input | 0 selects 50 uA, 1 selects 12.5 uA full scale |
| bi, bq | output | bitstreams, valid from T/4 after the rising edge to the next one; 1 means a positive input |

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up and the work. Both install what they need first
(scripts/setup.sh: Icarus Verilog and ngspice from Debian where missing, numpy, scipy and
pytest from PyPI).

| Command | What it does |
|---|---|
| `make tone` | the main job: the tone bench at tt in both ranges, printing the decoded tone |
| `make check` | the tests: measurement tests (pytest), `signoff run` on every configuration in signoff/, then the open items of signoff/pending |

`make loopfit` repeats the loop fit of model/loopfit.py, which needs no transistor run.

The project needs `signoff`, the sign-off command installed on the machine. It runs the
benches at every corner, holds each figure to the locked limits in
signoff/pawdsm.limits.toml and applies the planted faults. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending, which `make check` prints.

CI_TIME

## Files

| Folder | Contents |
|---|---|
| design/ | one subcircuit a file: bias, ota1, int1, ota2, int2, comparator, dac, clock, and the top levels pawdsm_loop (OTA gates apart from their summing nodes) and pawdsm |
| benches/ | ngspice decks and their post-processing, and the CIC replay harness |
| rtl/ | the CIC decimator |
| measure/ | tone amplitude and sign, CIC droop, impedance, step overshoot, wave files |
| model/ | loop fit of the ideal complex loop with its closed-loop poles and RC corners |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | measurement tests and the planted-fault patches |
| doc/ | design review table and design notes |
