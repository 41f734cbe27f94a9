Design review
=============

The plan was reviewed before circuit work against the specification and its locked limits.
Each finding below is a failing case that was worked with numbers, and the plan was fixed
before any block was sized. The last column names what in this tree covers the fix today.
"Not yet covered" means that the part which would show it is not built, and the item stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A DAC pulse in [T/2, T) ends at the next decision while int1 (closed-loop time
       constant near 3.25 ns) has settled only two thirds of it. Peak SQNR falls to about
       63 dB at tt and the loop runs away at ff_hot.
     - high
     - The pulse is moved to [T/4, 3T/4) by a T/4 delay of both clock edges, and the loop
       coefficients are fitted with both closed-loop poles included.
     - ``make loopfit`` (``model/loopfit.py``) gives the fitted loop and the late-pulse case.
       The tone bench measures the pulse start of the replica DAC against the comparator
       clock at every corner, and the project row dac_pulse_start bounds it to T/4 +-35 %.
       The model takes the measured pulse edges and closed-loop poles at every corner, and
       its sndr row judges the loop.
   * - 2
     - Every RC product spans x0.78 (ff_hot) to x1.245 (ss_cold), which moves both zeros and
       the v2 weight. With the first coefficients the ff_hot corner had no SNDR margin.
     - high
     - R2 C2 = T/0.6, comparator weights 1 : 0.6, zeros at 211 and 790 kHz, chosen over the
       whole spread and a +-35 % pulse delay.
     - ``make loopfit`` prints the peak SQNR at each corner and delay. The model's sndr and
       im3 rows run at every corner with the measured zeros.
   * - 3
     - An AC loop deck whose operating point has the clock low leaves the DAC conducting
       100 uA into each summing node, so the OTAs rail and the margin is read on a railed
       amplifier.
     - medium
     - The loop decks hold the clock so that the DAC rests in its return-to-zero state,
       print every OTA output operating point and stop when one is more than 0.1 V from
       0.9 V.
     - ``benches/int1_loop.sp`` and ``benches/int2_loop.sp`` (``op_offset_v``).
   * - 4
     - A common-mode figure taken as the ratio of the second to the first peak after a
       current step reads 82 to 99 % on a well-damped loop and nothing on an overdamped one.
     - medium
     - The common-mode rows take the overshoot of the output common mode after a 10 mV step
       of the cell's vcm input.
     - ``benches/int1_cm.sp`` and ``benches/int2_cm.sp`` with ``benches/cm_post.py``;
       ``tests/test_step.py`` checks the overshoot on second-order steps of known damping
       and on a first-order step.
   * - 5
     - A planted fault in ota1's Miller capacitor only changes the schematic, so once int1 is
       drawn the extracted netlist still passes and the fault is not caught.
     - medium
     - The circuit fault sits in ota2, which stays schematic: one folding-node transistor
       drawn ten times too long.
     - The ``[[fault]]`` entry of ``signoff/pawdsm.toml`` with
       ``tests/faults/ota2_folding_length.patch``. Since ota2 was re-biased for swing, the
       longer cascodes push the folding sources out of saturation, so the int2 loop deck
       stops at its operating-point check and the fault is caught by startup_cm.
   * - 6
     - A model DAC built from static leg currents misses the reference droop and the
       break-before-make gaps, so model and transistors differ by 0.29 to 0.40 dB, and a
       static full-scale replica would eat most of the decode row.
     - medium
     - The full scale comes from a clocked replica of both dac cells on their own
       references through the same 50 ohm. The model takes its charge per pulse from the
       same kind of transient (``model/quantizer.py``).
     - The replica of ``benches/pulse.sp``, which the tone bench runs beside its tone for
       ``full_scale_ua``, and the model's agreement row.
   * - 7
     - The noise budget left out the Norton resistor and ota1 flicker noise, and assumed
       more SQNR than a 1-bit second-order loop gives, so the margin was near 3 dB rather
       than 5.5 dB.
     - medium
     - The Norton resistor is the mixer's own noise and is made noiseless in the benches.
       Flicker noise is integrated from 1 kHz and the SQNR comes from the loop fit.
     - The bench Norton resistors carry ``noisy=0``. The .noise runs of int1 and int2 with
       their loads (``model/integrators.py``) feed the model's sndr row in both ranges.
   * - 8
     - The planned transients, model runs, stability runs and faults come to 22 to 39 min
       on 8 cores, over the 30 min aim.
     - medium
     - Transients of 5.5 us, zin with four tones in one window, a print step of 0.5 ns or
       more, one ngspice call for the block runs of each model run.
     - The measured CI time in the README.
   * - 9
     - A replica DAC on the modulator's own supply and reference pins adds about 0.2 mW to
       the power figure.
     - low
     - The replica runs in a deck of its own (``benches/pulse.sp``), apart from the
       modulator whose power is measured.
     - ``benches/tone.sp`` (``power_mw`` counts ``vdd``, ``vrp`` and ``vrn``, and the deck
       holds no replica).
   * - 10
     - LVS merges parallel devices and passes sizes within 1 %, so one of many small C1
       units moved from I to Q can go unnoticed.
     - low
     - C1 is eight 1.25 pF units per side, so one moved unit changes the size by 12.5 %.
     - ``design/int1.sp`` has the eight units, and ``tests/faults/int1_c1_unit.patch``, which
       moves one of them from I to Q in ``layout/int1.tcl``, is caught by lvs of
       ``signoff/int1.toml``.
   * - 11
     - The SNDR model assumes the nominal T/4 pulse delay. If the delay cell doubles at
       ss_cold the pulse falls in [T/2, T) with unchanged charge, which costs about 9 dB
       of SQNR (``make loopfit``: 66.7 dB at tt against 75.4 dB), while the decode and
       agreement rows, which depend on charge, still pass.
     - high
     - The pulse edges are measured against the comparator clock at every corner, and a
       start outside the fitted T/4 +-35 % fails a row. The model takes the measured edges
       as its pulse position.
     - ``benches/tone.sp`` (``pulse_start_ns``, ``pulse_end_ns``) and the row
       dac_pulse_start of ``signoff/pawdsm.toml``. The model's pulse edges come from
       ``model/quantizer.py`` at each corner and sample.
   * - 12
     - The SNDR model assumes an exact feed-forward sum y = v1 + 0.6 v2, which the
       comparator's two input pairs must provide. A weight of 0.3 from a sizing slip or
       compression at the ff_hot v2 swing costs about 5 dB of SQNR, and no transistor row
       sees it.
     - high
     - At each corner the comparator's decision threshold in v1 is found for several v2
       values across the planned swing, and the model takes its slope and offset as its
       sum.
     - The threshold bench (``benches/threshold.py``) finds the threshold over the v2 swing at
       each corner, and the project row comparator_weight bounds its slope. The model takes
       each comparator's thresholds from the same kind of run at the same five v2 levels
       and decides on v1 against them joined by straight lines, since the comparator with a
       tail for each pair bends its curve (local weight 0.475 to 0.5775 at ss_cold).

Review of the first cut
-----------------------

The landed first cut was reviewed in the same way, with its benches repeated on a clean clone,
its short benches run at nine crossed corners and long records of the transistor loop. Each row
below is a failing case that was run. Numbers continue from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The transients ran with a 0.5 ns print step, which is also ngspice's largest internal
       step, and the default reltol. Each DAC pulse's charge came out 1.3 to 1.9 % high with a
       previous-bit dependence, which reads as a white noise floor near 50 dB SNDR in the loop.
     - high
     - Every transient sets TMAX and reltol from a convergence run, and a long record of the
       transistor loop is taken on the converged step.
     - The convergence table in ``doc/design_notes.rst``; ``make spectrum`` and its recorded
       SNDR in the README.
   * - 14
     - The comparator's pairs share one tail while ota1 and ota2 rested at different output
       common modes, so the v2 weight fell to 0.39 to 0.48 at ss_cold.
     - high
     - ota2 senses its common mode with resistors and a plain pair, and ota1's CMFB is less
       degenerated, so both rest within 12 mV of vcm. The threshold bench gives the weight at
       each corner.
     - The project row comparator_weight (threshold bench on its converged step: 0.557 at tt,
       0.513 at ss_cold, 0.584 at ff_hot on the shared tail; 0.5851, 0.5361 and 0.6104 since
       each input pair has its own tail, case 25).
   * - 15
     - int1_cm loaded the summing nodes with the return-to-zero DAC only. With the legs
       conducting the overshoot was 17 to 20.5 %.
     - high
     - The bench steps vcm in both DAC states and both ranges. ota1's CMFB has larger bypass
       capacitors and narrower sense resistors.
     - int1_cm (four load cases, worst reported) and the project row int1_cm_low_supply.
   * - 16
     - ota2 rested at 0.946 V at ff_hot with 0.09 V of cascode headroom, and its NMOS sinks kept
       0.048 V at ss_cold.
     - medium
     - ota2 re-centred and its cascode biases moved. Transfer-curve benches give each OTA's
       output range within 1 dB of its small-signal gain.
     - ``benches/ota1_curve.sp``, ``benches/ota2_curve.sp`` and the project rows ota1_range and
       ota2_range.
   * - 17
     - The README blamed the decode error on summing-node movement, which does not fit the
       figures of the two ranges.
     - medium
     - The tone bench runs on a converged step and the README states what the error is.
     - tone, decode and decode_tt.
   * - 18
     - Start-up was shown for the bias cell only, while int1 has a dead operating point.
     - medium
     - The start-up bench ramps the whole modulator with the clock held, after 1 us and
       1000 us, and reports the largest distance of an OTA output common mode from vcm.
     - startup and the project row startup_cm.
   * - 19
     - The loop decks unwrapped the phase, and a 46 dB peak near 159 kHz in the int2 loop gave
       a false margin of 460 deg.
     - medium
     - The margin is read from the complex loop gain at the last falling 0 dB crossing,
       wrapped into -180 to 180 deg.
     - ``benches/loop_post.py`` with ``measure/loop.py``; ``tests/test_loop.py`` has a loop
       with such a peak and a notch.
   * - 20
     - At ss, 1.62 V, 85 C with res/cap high the DAC pulse started 5.59 ns after the comparator
       clock, over the 5.27 ns bound, and at ff, 1.98 V, -40 C with res/cap low it started
       0.14 ns inside the lower bound.
     - medium
     - The T/4 delay is locked to the clock period by a replica and a pump, so the RC corner
       no longer sets it.
     - ``benches/pulse.sp`` and the project rows dac_pulse_start_slow_hot and
       dac_pulse_start_fast_cold.
   * - 21
     - zin was measured from 250 kHz to 1 MHz only, while the specification's band starts at
       0 Hz.
     - low
     - zin takes its DC point from a DC component of the Norton current.
     - zin (``zin_dc_ohm`` and ``zin_ohm``).
   * - 22
     - The long record of the transistor loop (1024 periods, tt, -6 dBFS at +500 kHz) read
       66.7 dB (50 uA) and 65.8 dB (12.5 uA), more than 3 dB under the loop fit's 71.3 dB.
       ota2's gain-bandwidth in place (about 30 MHz) against int2's input conductance acted
       as 0.45 pF beside each C2, which put int2's complex resonance, the second
       noise-transfer zero, at 638 kHz instead of 790 kHz (0.8 of its design value at each
       corner) and int2's gain 19 % low.
     - high
     - C2 drawn at about 1.6 pF, so that it and the amplifier's share make 2 pF; the
       resonance reads 0.993 of the loop fit's zero at tt, ss_cold and ff_hot.
     - int2_res and the project row int2_resonance; the ensembles of ``make spectrum`` in
       the README, whose means at 0.1 and 0.05 ns agree within their standard errors.
   * - 23
     - The SNDR measure fitted the tone and the mean through a rectangular window and then
       read the rest through a Blackman-Harris window, so the shaped noise's leakage that the
       fit removed showed up as noise beside the tone and DC (46.5 dB read for 65.8 dB).
     - medium
     - The fit is weighted with the spectrum's own window, and the band noise is scaled by
       the share of white noise that the fit leaves.
     - ``tests/test_spectrum.py`` (a record with second-order shaped noise of known band
       power).
   * - 24
     - One 1024-period record of the loop cannot decide its SNDR. It holds 16 bins in band
       and scatters by about 2 dB, so the record of 65.4 dB at 0.05 ns against 71.7 dB at
       0.1 ns was a low draw, not a sign of an unconverged step.
     - medium
     - ``make spectrum`` runs the -6 dBFS tone as an ensemble of records with the tone's
       starting phase stepped, and reports each SNDR, the mean and its standard error.
     - ``make spectrum`` (``benches/ensemble.py``) at TMAX 0.1 and 0.05 ns; the means and
       standard errors in the README and the datasheet.
   * - 25
     - The comparator weight reads 0.513 at ss_cold against its 0.50 bound, and the
       comparator's v1 and v2 pairs are small devices whose mismatch moves the gm ratio.
     - medium
     - The threshold bench runs with ten mismatch samples at ss_cold, where the nominal weight
       is lowest.
     - The project row comparator_weight_mismatch. On the shared tail one sample of ten read
       0.4895 and missed; half the spread followed the OTAs' common-mode difference, so each
       input pair now has its own tail, and the samples read 0.507 to 0.5499.
   * - 26
     - The model's rows run once a corner, range, study and sample, and each run repeating
       every block run would take CI past 80 minutes.
     - high
     - Each study runs only the blocks it needs, the comparators share one deck on five v2
       levels, and CI is bounded at 60 minutes.
     - ``model/run.py`` (BLOCKS); the CI time and the longest runs in the README.
   * - 27
     - A bar of 1.5 dB between the means of two eight-record ensembles cannot decide, since
       each mean carries a standard error near 0.7 dB, and a model that misses the whole gap
       between the transistor loop and the ideal loop would often pass it.
     - high
     - The model is held by a deterministic replay: from the record's v1, v2 and summing
       nodes at each edge, with that period's bits and input, the model steps one period, and
       its residual referred to the input must lie 6 dB under the record's in-band noise.
       Ensembles stand side by side with their standard errors.
     - ``make replay`` at tt and ss_cold in both ranges (``model/replay.py``) and ``make
       model-ensemble``; the figures in the README and the datasheet.
   * - 28
     - Mismatch samples of the threshold bench at tt would not test the corner that came
       within 0.013 of the bound.
     - medium
     - The samples run at ss_cold.
     - comparator_weight_mismatch (``corners = ["ss_cold"]``).
   * - 29
     - The first model held int1 as one closed-loop pole, while ota1's further poles peak near
       70 MHz, so the response to each DAC pulse at the next decision was off by 14 % of a
       step and 9 % of the replayed decisions differed.
     - high
     - Each closed loop of the model is second order, fitted to 70 MHz for int1 and 20 MHz
       for int2, and the replay takes each ideal state from the charge on the summing nodes.
     - ``make replay`` (v1 residual 1.6 mV rms against 94 mV of v1 at tt, 50 uA; 0.24 % of
       decisions).
   * - 30
     - The RC product of the kit's resistor and capacitor units spans 0.733 (ff, 1.98 V,
       -40 C, res and cap low) to 1.327 (ss, 1.62 V, 85 C, high) over the specification's
       ranges, beyond the locked corners' 0.780 and 1.247. The ideal loop read 69.5 and
       69.9 dB of peak SQNR there, and at the slow-hot end the model's int1 fit failed, so the
       main figure went unmeasured at the worst point of the passives.
     - high
     - Every loop capacitor is set by a 4-bit code, C = Cnom (0.74 + 0.043 code), found by
       a search on the replica rcref in every bench whose figures depend on the coefficients.
     - Project rows rc_residual at every corner and at both crossings, and sndr_slow_hot
       (the model at ss, 1.62 V, 85 C, res and cap high, 12.5 uA range) in CI. The other
       crossing and drift cases run in ``make crossings``, recorded in the design notes.
   * - 31
     - CI sat at its bound of 60 minutes, with about 40 % of its CPU time in the model's
       block runs, before the tuning benches were added.
     - high
     - Each block run of the model became cheaper in itself (the OTA curves from a slow
       ramp up and down instead of a DC sweep that stepped gmin at every point, among
       others); crossing studies beyond one are a make target.
     - The CI time and its longest runs in the README.
   * - 32
     - IM3 at ff_hot in the 50 uA range fell from -83.4 to -74.9 dBc when each comparator
       pair got its own tail, which bent the threshold curve over v2.
     - medium
     - Run down with the model given a straight threshold line of the measured weight;
       tuning cuts the ff_hot swings.
     - The im3 study with the straight line, in the design notes; the im3 and im3_stretch
       rows at ff_hot.
   * - 33
     - Tuning C1 moves int1's feedback factor, since the summing node's 10.4 pF does not
       tune, which raised int1's crossover by 14 % at ff_hot and cost about 5 degrees of
       int1_pm.
     - high
     - ota1's Miller capacitors are banks on the same code, so gm over Cc, with gm following
       the constant-gm bias, holds ota1's unity-gain frequency against the clock.
     - int1_pm in signoff/int1.toml at the searched code and two codes either side, at every
       corner and at both crossings (extracted).
   * - 34
     - The replica on the loop's own code pins would move every loop capacitor while it is
       searched, and a code found at one end of the temperature range is 1.5 steps off at
       the other.
     - medium
     - rcref has its own code pins; the loop's code changes only at power-up or between
       packets, and a code step is a recovery event.
     - code_step_recovery (one code up and back under a -6 dBFS tone, tt, 50 uA); the
       temperature-drift cases of ``make crossings``.
   * - 35
     - A bank on C2's drawn 1.59 pF alone scales only part of int2's effective capacitance,
       since ota2's gain-bandwidth adds about 0.4 pF; resistors of different widths drift 1.5
       to 2.5 % apart at the res corners.
     - medium
     - C2's bank scales the effective capacitance (a smaller fixed part); every loop
       resistor and rcref's resistor is the 2.85 um res_high_po device.
     - int1_resonance and int2_resonance against their tt targets at every corner.
   * - 36
     - A search that targets the design's RC product undoes the C1 resize for the array's
       wiring.
     - low
     - The search targets rcref's own RC product at tt and code 6, and rcref is drawn
       beside the arrays with the same unit, switches and wiring.
     - int1_resonance at tt (extracted).
   * - 37
     - The redrawn int1's extraction holds 696 MOSFET fingers, each a device of its own to
       ngspice, and the tuned transients ran 1.6 to 1.8 times longer, past CI's CPU bound;
       the tuning was taken out for it.
     - high
     - The modulator's benches simulate int1 with its parallel fingers merged into one
       device each (m and the kit's mult), a netlist that the sign-off matches to the
       schematic before each run; int1's own configuration keeps Magic's netlist.
     - tests/test_merge_fingers.py; the tone deck timings in the design notes ("The drawn
       banks too slow for CI, and taken out for a while"); the CI time in the README.
   * - 38
     - The AC decks' DC servo, an unbounded transconductance, let Newton settle mismatch
       samples of the tuned loop on operating points that force the summing nodes far
       outside the supply, so 15 of 20 image-rejection runs gave no value.
     - medium
     - The servo current is bounded to 10 uA, a fifth of the 50 uA full scale.
     - image_rejection and image_rejection_estimate at tt, ten samples in both ranges.
   * - 39
     - In the 12.5 uA range the fit of int1 wants a negative leak, which it bounds at zero;
       with the code searched at 85 C and run at -40 C (ss) it misses int1's resonance and
       the model cannot run.
     - medium
     - A delay of int1's cross-coupling term in the fit and the model (6.3 to 7.9 ns), with
       the leak held at zero or above.
     - tests/test_integrators.py; the failed case in the design notes ("The crossings and the
       temperature drift of the code"); the sndr and agreement rows.
   * - 40
     - At 1.62 V and 85 C ota2 keeps 0.17 to 0.28 V and ota1 0.32 to 0.42 V of differential
       range within 1 dB of its gain (tuned circuit), under the range rows, and no locked
       corner reaches the case.
     - high
     - Headroom at its cause in ota2's cascode bias, keeping the loop's coefficients. Not yet
       covered: two attempts moved the common-mode match or int2_cm, and were not taken.
     - ``signoff/pending`` (ota_range_low_supply); the design notes ("ota2 range at 1.62 V and
       85 C").
   * - 41
     - The delay lock is a feedback loop whose stability was not shown; a lock that hunts would
       move every DAC pulse and no row would see it.
     - medium
     - The lock bench follows the lock for 64 periods past it, on a 0.05 ns step, at the
       crossings where its gain per period is lowest and highest.
     - Project rows dac_lock_time_slow_hot (missed, 781 ns against 500 ns, in
       ``signoff/pending``), dac_lock_time_fast_cold, dac_start_spread_slow_hot and
       dac_start_spread_fast_cold; ``make lock`` at the locked corners.
   * - 42
     - Nothing left normal operation and came back: no overload, range switch, clock stop or
       power-up with the clock running was run.
     - medium
     - A recovery bench with one event a run. A clock held high pumps the delay lock up, so the
       clock is to be stopped low.
     - Project row power_up_recovery at tt in CI; ``make recovery`` for every event at every
       locked corner; the clock held high in ``signoff/pending``.
