# pawdsm

pawdsm is a second-order complex continuous-time delta-sigma modulator in the SkyWater
SKY130 process, for the 500 kHz low-IF path of a 2.4 GHz GFSK receiver. The quadrature IF
currents of a passive mixer flow straight into the virtual grounds of the first integrators.
A polyphase loop filter places both noise-transfer zeros at positive frequencies (211 and
790 kHz), so the band from 0 to +1 MHz is shaped and its image is not. Each channel has a
StrongARM quantizer clocked at 64 MHz and a return-to-zero resistive DAC whose range pin
selects a full scale of 50 uA or 12.5 uA differential peak. A third-order CIC decimates each
bitstream by 8.

Every analog block is a hand-written transistor netlist on the kit's devices (design/). Both
first integrators (int1) are drawn in Magic from the kit's device generators (layout/int1.tcl)
and simulated from their extraction. The CIC is synthesisable SystemVerilog (rtl/cic.sv).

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
quarter period before the next decision. The T/4 delay is locked to the clock period by a
replica delay line in the clock cell, so it does not follow the RC corner.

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

Every figure below comes from one `signoff run signoff/pawdsm.toml` and one `signoff run
signoff/int1.toml`, run by `.ci/run` in a clean clone of commit e98e728 with an empty HOME.
int1 (both first integrators) is simulated from its extracted layout (capacitance only) in
every bench of both configurations; every other cell is its schematic. Where a row has two
values, the first is the 50 uA range and the second the 12.5 uA range.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decode: error of the -6 dBFS tone after the CIC | at most 0.5 dB | 0.063 / 0.048 dB | 0.073 / 0.064 dB | 0.043 / 0.011 dB |
| sign: tone decoded at +500 kHz | +1 | +1 / +1 | +1 / +1 | +1 / +1 |
| power, supply and reference currents | at most 8 mW at tt | 5.48 / 5.10 mW | not run (tt only) | not run (tt only) |
| zin: differential input impedance, DC and 0.25 to 1 MHz (int1 extracted) | at most 400 ohm | 7.1 / 16.9 ohm | 14.3 / 18.0 ohm | 10.8 / 7.1 ohm |
| int1_pm: ota1 margin in the int1 loop, worst channel and range (int1 extracted) | at least 60 deg | 67.9 deg | 68.5 deg | 66.9 deg |
| int1_cm: output common-mode overshoot, worst of both DAC states and ranges (int1 extracted) | at most 20 % | 10.0 % | 6.3 % | 16.1 % |
| int2_pm: ota2 margin in the int2 loop, worst channel and range | at least 60 deg | 102.9 deg | 104.7 deg | 101.4 deg |
| int2_cm: output common-mode overshoot | at most 20 % | 5.6 % | 1.5 % | 10.8 % |
| startup: bias current after a ramp of 1 us / 1000 us | 0.95 to 1.05 | 1.00 / 1.00 | 1.00 / 1.00 | 1.00 / 1.00 |
| startup_cm: largest OTA common mode from vcm after the ramps (project row) | at most 0.1 V | 8.8 mV | 12.1 mV | 7.2 mV |
| dac_pulse_start: DAC pulse after the comparator clock (project row) | 2.54 to 5.27 ns | 4.03 / 3.95 ns | 4.26 / 4.17 ns | 3.81 / 3.76 ns |
| dac_pulse_start at the slow-hot and fast-cold crossings (project rows, 50 uA) | 2.54 to 5.27 ns | | 4.25 ns at 85 C | 3.80 ns at -40 C |
| int1_cm_low_supply: int1_cm at 1.62 V (project row, int1 extracted) | at most 20 % | | | 15.7 % |
| ota1_range: output range within 1 dB of the gain (project row, int1 extracted) | at least 0.3 V | 0.70 V | 0.60 V | 0.70 V |
| ota2_range: output range within 1 dB of the gain (project row) | at least 0.4 V | 0.64 V | 0.60 V | 0.62 V |
| comparator_weight: v2 weight from the threshold bench (project row, int1 extracted for the common modes) | 0.50 to 0.62 | 0.557 | 0.513 | 0.584 |
| full scale (reported) | none | 50.23 / 12.77 uA | 45.29 / 11.49 uA | 56.68 / 14.40 uA |
| offset, untrimmed (reported) | none | 0.15 / 0 % | 0.27 / 0.35 % | 0.12 / 0.16 % |

On the converged step the -6 dBFS tone decodes within 0.08 dB of its Norton current at
every corner. The 0.21 and 0.30 dB that the first cut reported came from its 0.5 ns time step, which
got each DAC pulse's charge 1 to 2 % wrong; the earlier explanation by summing-node movement
did not hold. The two range rows take their bounds from a -3 dBFS record of the transistor
loop at ff_hot (50 uA range, 512 periods, int1 extracted, run outside CI with
`signoff sim`), whose largest differential v1 and v2 were 0.278 V and 0.389 V.

ota1 and ota2 now rest within 12 mV of vcm at the locked corners (startup_cm), so the
comparator's v2 weight no longer follows a large common-mode difference. The threshold bench
(benches/threshold.py: the OTA common modes from an operating point with int1 extracted, then
the comparator and its DAC load alone on TMAX 100 ps and reltol 1e-5) reads the weight as
0.557 at tt, 0.513 at ss_cold and 0.584 at ff_hot (`signoff sim ... threshold`, one run at
each corner), inside the 0.50 to 0.62 that the loop fit tolerates with at least 69.5 dB of
peak SQNR; the project row comparator_weight bounds it. The offset reads -0.125 mV, half the
fine ramp's step, at every corner (no mismatch).

int1 passes DRC (the kit's KLayout deck and Magic's full rules), LVS against
design/int1.sp and capacitance extraction in signoff/int1.toml. The cell is 562 by 324 um
(doc/int1_layout.png, made by `make layout-plot`). The planted layout fault
(tests/faults/int1_c1_unit.patch, one C1 unit of I wired to Q) is caught by LVS, and the
ota2 fault (tests/faults/ota2_folding_length.patch, both folding-node cascodes ten times too
long) is caught by startup_cm in the same CI run.

### Long record

`make spectrum` runs the transistor loop (int1 extracted, every other cell schematic) at tt
with a -6 dBFS tone at +500 kHz on TMAX 0.1 ns and reltol 1e-4, and measures the SNDR from 0
to +1 MHz with the DC bin excluded. One record of 1024 periods in each range (`make spectrum`
with its defaults, run through `signoff sim` outside CI on commit 27d3e55's circuit, about
180 CPU-minutes each):

| Range | SNDR | largest v1 (I, Q) | largest v2 (I, Q) | Spectrum |
|---|---|---|---|---|
| 50 uA | 71.7 dB | 212, 201 mV | 271, 256 mV | doc/spectrum_50ua.png |
| 12.5 uA | 71.2 dB | 55, 54 mV | 66, 66 mV | doc/spectrum_12p5ua.png |

The loop fit (`python3 model/loopfit.py --tone`) predicts 71.3 dB for the same tone over 32768
periods (weight 0.557, the threshold bench's figure at tt), and 73.0 dB on average over 32
records of 1024 periods (standard deviation 2.4 dB, lowest 67.6 dB); with the zeros at the
197 and 785 kHz that int1 and int2 show in complex AC runs, 72.5 dB and 72.7 +- 2.9 dB
(`--zeros 197e3 785e3`). Both transistor records lie within that spread.

The same records at half the step (TMAX 0.05 ns, reltol 1e-4) read 65.4 dB (50 uA) and 74.0
dB (12.5 uA), against 71.7 and 71.2 dB at 0.1 ns. The step moves the two ranges in opposite
directions, and the 50 uA record at 0.05 ns has its excess noise between 0.9 and 1 MHz
throughout the record (8 to 10 dB over the loop fit's mean there), not in a burst; a
1024-period record's figure rests on the few bins at the top of the band, and the loop fit's
own records of that length scatter by 2.4 to 2.9 dB with their lowest at 65.6 to 67.6 dB.
One record a step therefore cannot show the figure converged to a tenth of its margin, and
the 65.4 dB record falls more than 3 dB under the loop fit's 71.3 dB. The records with
reltol 1e-5 were stopped unfinished after 3 to 4 hours, to leave the machine to CI. The SNDR
of the long record is not a converged figure yet, and stands in signoff/pending (spectrum).

The first long records, before int2 was repaired, read 66.7 dB (50 uA) and 65.8 dB (12.5 uA),
more than 3 dB under the loop fit. The cause was ota2's gain-bandwidth in place, about
30 MHz: against int2's input conductance it acts as about 0.45 pF beside each 2 pF C2, which
moved int2's complex resonance, the second noise-transfer zero, from 790 to 638 kHz at tt
(0.8 of its design at every corner) and left int2's gain 19 % low. C2 is now drawn at about
1.6 pF, so that the two make 2 pF; the bench int2_res and the project row int2_resonance
hold the resonance to 0.9 to 1.1 of the loop fit's zero (0.993 at tt, ss_cold and ff_hot;
0.981 to 1.007 of an ideal amplifier's at the twelve crossings). The design notes give the
runs.

The first reading of the first records was 66.6 and 46.5 dB. measure/spectrum.py then fitted the
tone and the mean through a rectangular window, which took the leakage of the shaped noise at
the tone and at DC with it; it now fits them through the Blackman-Harris window of the
spectrum, and tests/test_spectrum.py holds a shaped-noise record that the old fit read about
1 dB low.

### Crossed corners

Each block's shortest bench was run once at twelve crossings of the specification's process,
supply, temperature and res/cap ranges. The table is in doc/design_notes.rst. Every
stability, common-mode, start-up, DAC pulse and comparator-weight figure holds there (weight
0.523 to 0.578), and after the int2 repair int2's resonance lies at 0.981 to 1.007 of an
ideal amplifier's (the benches that int2's capacitors enter were run again at every
crossing). Both OTAs lose output range at 1.62 V and 85 C, which stands in signoff/pending.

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
(scripts/setup.sh: Icarus Verilog, ngspice and Magic from Debian where missing, numpy, scipy,
matplotlib and pytest from PyPI) and draw int1 from layout/int1.tcl into build/layout.

| Command | What it does |
|---|---|
| `make tone` | the main job: the tone bench at tt in both ranges, printing the decoded tone |
| `make check` | the tests: measurement tests (pytest), `signoff run` on every configuration in signoff/, then the open items of signoff/pending |

Other targets, outside CI:

| Command | What it does |
|---|---|
| `make spectrum` | the long record of the transistor loop at tt in both ranges (PERIODS, a multiple of 128, default 1024; RANGES, default 50,12.5; TMAX_PS, default 100, and RTOL, default 1e-4, for convergence runs); the SNDR and swings go to build/spectrum, the plots of the default step to doc/ |
| `make layout` | draws int1 in Magic into build/layout/int1.gds |
| `make layout-plot` | redraws doc/int1_layout.png from the layout |
| `make loopfit` | repeats the loop fit of model/loopfit.py, which needs no transistor run |

The project needs `signoff`, the sign-off command installed on the machine, and the sky130A
kit under PDK_ROOT. signoff runs the benches at every corner, holds each figure to the locked
limits in signoff/pawdsm.limits.toml and applies the planted faults. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, which `make check` prints.

## CI

`.ci/run` (which calls `make check`) took 43 min 24 s of wall time and 299 min of CPU time on
this 8-core machine, on a clean clone of e98e728 with an empty HOME and nothing else running,
and ended green with SIGNOFF PASS for int1 and SIGNOFF OPEN for pawdsm. That is over the
30 min aim. The spec check of pawdsm took 38.5 min of it: the six tone runs took 19 to 20 min
each and the six zin runs 15 to 17 min, and with eight cores most zin runs start only when
tone runs end. int1.toml took about 3 min and the ota2 fault about 3 min; the other benches
ran beside tone and zin.

The run on a clean clone of 17ea361 (the int2 repair, with three long records running beside
it on the same machine) ended with SIGNOFF PASS for int1 and SIGNOFF FAIL for pawdsm: one zin
run (ss_cold, 50 uA) passed its 25-minute limit under that load, while every other item that
failed stands in signoff/pending. zin now has 40 minutes. The figures in the Results table
above still come from the e98e728 run; the run of 7e6c503, with nothing else running, had not
ended when this was written.

## Files

| Folder | Contents |
|---|---|
| design/ | one subcircuit a file: bias, ota1, int1, ota2, int2, comparator, dac, clock, and the top levels pawdsm_loop (OTA gates apart from their summing nodes) and pawdsm |
| layout/ | the Magic script that draws int1 and the script that plots it |
| benches/ | ngspice decks and their post-processing, and the CIC replay harness |
| rtl/ | the CIC decimator |
| measure/ | tone amplitude and sign, CIC droop, impedance, step overshoot, loop margin, transfer-curve range, comparator threshold, SNDR, wave files |
| model/ | loop fit of the ideal complex loop with its closed-loop poles and RC corners |
| signoff/ | sign-off configurations (pawdsm and the drawn int1), the locked limits and the list of open items |
| tests/ | measurement tests and the planted-fault patches |
| doc/ | design review table, design notes, the int1 layout plot and the long-record spectra |
