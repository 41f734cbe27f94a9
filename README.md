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

Every figure below comes from the transistor schematics (no layout is drawn yet), from one
`signoff run signoff/pawdsm.toml` in a clean clone of commit 0a66c3a. Where a row has two
values, the first is the 50 uA range and the second the 12.5 uA range.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode: error of the -6 dBFS tone after the CIC | at most 0.5 dB | 0.21 / 0.30 dB | 0.01 / 0.01 dB | 0.07 / 0.18 dB |
| sign: tone decoded at +500 kHz | +1 | +1 / +1 | +1 / +1 | +1 / +1 |
| power, supply and reference currents | at most 8 mW at tt | 5.54 / 5.18 mW | not run (tt only) | not run (tt only) |
| zin: differential input impedance, 0.25 to 1 MHz | at most 400 ohm | 2.4 / 2.9 ohm | 15.7 / 17.2 ohm | 13.3 / 2.0 ohm |
| int1_pm: ota1 phase margin in the int1 loop, worst channel and range | at least 60 deg | 73.9 deg | 74.9 deg | 72.6 deg |
| int1_cm: output common-mode overshoot | at most 20 % | 13.7 % | 13.2 % | 14.2 % |
| int2_pm: ota2 phase margin in the int2 loop, worst channel and range | at least 60 deg | 99.9 deg | 101.5 deg | 98.4 deg |
| int2_cm: output common-mode overshoot | at most 20 % | 0 % | 0 % | 0 % |
| startup: bias current after a ramp of 1 us / 1000 us | 0.95 to 1.05 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 |
| full scale (reported) | none | 48.96 / 12.58 uA | 43.48 / 11.14 uA | 53.64 / 13.64 uA |
| offset, untrimmed (reported) | none | 0 / 0.09 % | 0.19 / 0.20 % | 0.04 / 0.05 % |
| dac_pulse_start: DAC pulse after the comparator clock (project row) | 2.54 to 5.27 ns | 3.65 / 3.73 ns | 4.45 / 3.99 ns | 3.05 / 2.77 ns |

The decode error is largest at tt (0.30 dB of the 0.5 dB allowed). The full scale that the
error is referred to comes from a replica whose DAC pins are held at 0.9 V, while in the loop
the summing nodes move during each DAC pulse. A hand run of benches/tone.sp at tt in the
50 uA range, outside signoff and with the summing nodes saved (schematic), showed them
moving by up to 35 mV differential, about 7 % of the 0.5 V across a leg, so the loop's
charge per pulse falls a little short of the replica's.

The zin and int1_pm rows are meant for the extracted layout of int1, which is not drawn yet,
so these schematic figures stand in. zin is taken at 250, 500, 750 and 1000 kHz; 0 Hz itself
is not measured. The offset of 0 % at tt in the 50 uA range is exact in that run: the 32
decimated samples of the window sum to zero in both channels. The model rows (peak SNDR,
IM3, image rejection, agreement) and the CIC's bench, reset test and flow have no figure yet
and stand in signoff/pending.

The planted fault (tests/faults/ota2_folding_length.patch, both folding-node cascodes of
ota2 drawn ten times too long) brings int2_pm to 24.7 to 42.4 deg over the corners in the
same run, so it is caught.

### Loop fit

The loop coefficients (R2 C2 = T/0.6, comparator weights 1 : 0.6, zeros at 211 and 790 kHz)
were checked with model/loopfit.py, an exact per-period model of the ideal complex loop with
first-order closed-loop poles for int1 and int2 and the RC scale of each corner. Peak SQNR
over 32768 periods, band 0 to +1 MHz, DC bin excluded, from `make loopfit`:

| Corner | RC scale | Pulse delay x0.65 | x1.00 | x1.35 |
|---|---|---|---|---|
| tt | 1.0 | 76.2 dB | 75.4 dB | 74.9 dB |
| ss_cold | 1.245 | 71.3 dB | 70.6 dB | 72.5 dB |
| ff_hot | 0.78 | 72.9 dB | 72.6 dB | 70.9 dB |

The same loop with the pulse in [T/2, T) gives 66.7 dB at tt and 63.4 dB at its worst corner.
These are SQNR figures of the ideal loop, not the specification's model rows.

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

## CI

CI (`.ci/run`, which calls `make check`) took 10 min 55 s of wall time and 70 min of CPU
time on this 8-core machine, measured on a clean clone with an empty HOME. The transient
tone runs take about 9 to 10 min each and the zin runs about 5 min; the six tone runs set the
wall time.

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
