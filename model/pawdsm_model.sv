`timescale 1ns / 1fs

// Real-number model of the complex second-order loop, one instance for both channels.
// Index 0 is I, 1 is Q; voltages and currents are differential.
//
//   dx1/dt = k1 (i_in + n1 - i_dac - g1(v1)) - s w1 (v1' - cross1 dv1'/dt)
//                                                             int1, v1' the other channel's v1
//   v1 = (1 + s zero1) x1 / (1 + s tau1 + (s lag1)^2)          int1 closed loop
//   dx2/dt = k2 (v1 + n2) - s w2 v2' - g2(v2)                  int2
//   v2 = x2 / (1 + s tau2 + (s lag2)^2)
//   bit    = v1 > t(v2), taken cmp_delay after the clock edge
//
// s is +1 for I and -1 for Q, so both resonances lie at positive frequencies. Each closed loop
// is second order, which holds the peaking of the OTAs' further poles near 70 MHz that shapes
// the response to each DAC pulse; lag = 0 leaves one pole. int1's zero lies in the right
// half-plane (zero1 < 0), from the pulse current that flows through C1 straight into ota1's
// output. g1 and g2 are the integrators' leaks through each OTA's measured transfer curve:
// loss * A0 * curve^-1(v), which is loss * v for small v and grows as the OTA runs out of gain
// near its swing. cross1 delays int1's cross-coupling by a few ns: near the resonance it damps
// the pair by about -w1^2 cross1, which the fit without it read as a negative leak. The DAC
// draws its measured charge per pulse as a constant current between its measured edges. t(v2) is the comparator's measured v1 threshold at CMP_LEVELS evenly spaced
// v2 levels, joined by straight lines and carried on by the end segments: its slope is minus
// the v2 weight c, which the two input pairs set near 0.6 and which falls off at large v2.
module pawdsm_model #(
    parameter int SUBSTEPS = 32,
    parameter int CURVE_POINTS = 512,
    parameter int CMP_LEVELS = 5
) ();

    localparam real PERIOD = 15.625e-9;
    localparam real STEP = PERIOD / SUBSTEPS;
    localparam real PI = 3.14159265358979;
    localparam int FLICKER_POLES = 8;

    // block parameters, SI units
    real k1 [2], w1 [2], loss1 [2], tau1 [2], lag1 [2], zero1 [2], cross1 [2];
    real k2 [2], w2 [2], loss2 [2], tau2 [2], lag2 [2];
    real cmp_low, cmp_step, threshold [2][CMP_LEVELS];
    real charge1 [2], charge0 [2];
    real cmp_delay, dac_start, dac_end;
    real noise1_white, noise1_corner, noise2_white, noise2_corner;
    bit  noise_on;

    // transfer curves: gate difference against output, per channel
    real curve1_in [CURVE_POINTS], curve1_out [2][CURVE_POINTS];
    real curve2_in [CURVE_POINTS], curve2_out [2][CURVE_POINTS];
    int  curve1_count, curve2_count;
    real gain1 [2], gain2 [2];

    // state, with the inner slopes u1 and u2 of the second-order closed loops (see closed_loop)
    real x1 [2], v1 [2], u1 [2], x2 [2], v2 [2], u2 [2];
    logic decision [2];
    bit held;

    // noise sources, white plus a bank of first-order sections for flicker
    real flicker1 [2][FLICKER_POLES], flicker2 [2][FLICKER_POLES];
    real flicker_decay [FLICKER_POLES], flicker_sigma1 [FLICKER_POLES], flicker_sigma2 [FLICKER_POLES];
    longint unsigned random_state;

    real settings [string];

    function automatic real lookup(input string name);
        if (!settings.exists(name)) begin
            $display("pawdsm_model: parameter %s is missing", name);
            $fatal(1);
        end
        return settings[name];
    endfunction

    task automatic read_parameters(input string path);
        int file, code;
        string name, equals;
        real value;
        string channel [2] = '{"i", "q"};

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("pawdsm_model: cannot read %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            code = $fscanf(file, "%s %s %f\n", name, equals, value);
            if (code == 3 && equals == "=") settings[name] = value;
            else if (code > 0) begin
                $display("pawdsm_model: unreadable line in %s near %s", path, name);
                $fatal(1);
            end
        end
        $fclose(file);

        foreach (channel[c]) begin
            k1[c] = lookup({"int1_", channel[c], "_k"});
            w1[c] = lookup({"int1_", channel[c], "_w"});
            loss1[c] = lookup({"int1_", channel[c], "_loss"});
            tau1[c] = lookup({"int1_", channel[c], "_tau"});
            lag1[c] = lookup({"int1_", channel[c], "_tau2"});
            zero1[c] = lookup({"int1_", channel[c], "_zero"});
            cross1[c] = lookup({"int1_", channel[c], "_cross"});
            k2[c] = lookup({"int2_", channel[c], "_k"});
            w2[c] = lookup({"int2_", channel[c], "_w"});
            loss2[c] = lookup({"int2_", channel[c], "_loss"});
            tau2[c] = lookup({"int2_", channel[c], "_tau"});
            lag2[c] = lookup({"int2_", channel[c], "_tau2"});
            for (int k = 0; k < CMP_LEVELS; k++)
                threshold[c][k] = lookup($sformatf("cmp_%s_threshold%0d", channel[c], k));
            charge1[c] = lookup({"dac_", channel[c], "_charge1"});
            charge0[c] = lookup({"dac_", channel[c], "_charge0"});
        end
        cmp_delay = lookup("cmp_delay");
        cmp_low = lookup("cmp_level_low");
        cmp_step = lookup("cmp_level_step");
        if (!(cmp_step > 0)) begin
            $display("pawdsm_model: the comparator's v2 levels must rise, step %g V", cmp_step);
            $fatal(1);
        end
        foreach (channel[c])
            if (zero1[c] != 0 && !(lag1[c] > 0)) begin
                $display("pawdsm_model: int1's zero needs its second-order closed loop");
                $fatal(1);
            end
        dac_start = lookup("dac_start");
        dac_end = lookup("dac_end");
        if (noise_on) begin
            noise1_white = lookup("noise1_white");
            noise1_corner = lookup("noise1_corner");
            noise2_white = lookup("noise2_white");
            noise2_corner = lookup("noise2_corner");
        end

        // the decision must fall before the pulse, and the pulse within the period
        if (!(cmp_delay >= 0 && cmp_delay < dac_start && dac_start < dac_end && dac_end <= PERIOD)) begin
            $display("pawdsm_model: timing out of order: cmp_delay %g, dac %g to %g s", cmp_delay, dac_start, dac_end);
            $fatal(1);
        end
    endtask

    task automatic read_curve(input string path, output real drive [CURVE_POINTS],
                              output real response [2][CURVE_POINTS], output int count, output real gain [2]);
        int file, code;
        real vid, out_i, out_q;

        file = $fopen(path, "r");
        if (file == 0) begin
            $display("pawdsm_model: cannot read %s", path);
            $fatal(1);
        end
        count = 0;
        while (!$feof(file)) begin
            code = $fscanf(file, "%f %f %f\n", vid, out_i, out_q);
            if (code != 3) begin
                if (code > 0 || !$feof(file)) begin
                    $display("pawdsm_model: unreadable row %0d of %s", count + 1, path);
                    $fatal(1);
                end
                break;
            end
            if (count == CURVE_POINTS) begin
                $display("pawdsm_model: %s holds more than %0d rows", path, CURVE_POINTS);
                $fatal(1);
            end
            drive[count] = vid;
            response[0][count] = out_i;
            response[1][count] = out_q;
            count++;
        end
        $fclose(file);
        if (count < 8) begin
            $display("pawdsm_model: %s holds %0d rows", path, count);
            $fatal(1);
        end
        for (int c = 0; c < 2; c++) begin
            for (int n = 1; n < count; n++)
                if (response[c][n] < response[c][n-1] || !(drive[n] > drive[n-1])) begin
                    $display("pawdsm_model: %s is not rising at row %0d", path, n + 1);
                    $fatal(1);
                end
            gain[c] = slope_at_zero(drive, response[c], count);
        end
    endtask

    // small-signal gain where the output crosses zero
    function automatic real slope_at_zero(input real drive [CURVE_POINTS], input real response [CURVE_POINTS],
                                          input int count);
        for (int n = 1; n < count; n++)
            if (response[n] >= 0) return (response[n] - response[n-1]) / (drive[n] - drive[n-1]);
        $display("pawdsm_model: a transfer curve never crosses zero");
        $fatal(1);
        return 0;
    endfunction

    // gate difference that holds ota1's or ota2's output at v, clamped to the measured span.
    // The output moves little in a sub-step, so the search walks from the interval that the
    // channel's last call found; on a rising table the interval with out[low] <= v < out[low+1]
    // is unique, so the walk gives what bisection gives, at a step or two instead of eight.
    // The tables are read in place, since copying them into each call costs more than the search,
    // and each OTA has its own function: one function over tables indexed by the OTA gave the
    // same bits in Verilator 5.046 but ran ten times slower (its generated code was not read).
    int hint1 [2], hint2 [2];

    function automatic real inverse1(input int c, input real v);
        int last = curve1_count - 1;
        int low = hint1[c];
        if (v <= curve1_out[c][0]) return curve1_in[0];
        if (v >= curve1_out[c][last]) return curve1_in[last];
        while (curve1_out[c][low] > v) low--;
        while (curve1_out[c][low + 1] <= v) low++;
        hint1[c] = low;
        return curve1_in[low] + (curve1_in[low + 1] - curve1_in[low]) * (v - curve1_out[c][low])
               / (curve1_out[c][low + 1] - curve1_out[c][low]);
    endfunction

    function automatic real inverse2(input int c, input real v);
        int last = curve2_count - 1;
        int low = hint2[c];
        if (v <= curve2_out[c][0]) return curve2_in[0];
        if (v >= curve2_out[c][last]) return curve2_in[last];
        while (curve2_out[c][low] > v) low--;
        while (curve2_out[c][low + 1] <= v) low++;
        hint2[c] = low;
        return curve2_in[low] + (curve2_in[low + 1] - curve2_in[low]) * (v - curve2_out[c][low])
               / (curve2_out[c][low + 1] - curve2_out[c][low]);
    endfunction

    function automatic real leak1(input int c, input real v);
        return loss1[c] * gain1[c] * inverse1(c, v);
    endfunction

    function automatic real leak2(input int c, input real v);
        return loss2[c] * gain2[c] * inverse2(c, v);
    endfunction

    // uniform on (0, 1) from a xorshift generator, so that a seed gives the same noise in any simulator
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 7;
        random_state ^= random_state << 17;
        return ((random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // standard normal sample, Box-Muller
    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    // Flicker noise as a sum of first-order sections, two a decade from 300 Hz. Sections spaced
    // by ln(r) in frequency, each of variance ln(r) S corner, add up to S corner / f between
    // the outer poles.
    task automatic set_up_noise();
        real spacing = 0.5 * $ln(10.0);
        for (int p = 0; p < FLICKER_POLES; p++) begin
            flicker_decay[p] = $exp(-2.0 * PI * 300.0 * 10.0 ** (0.5 * p) * PERIOD);
            flicker_sigma1[p] = $sqrt(spacing * noise1_white * noise1_corner);
            flicker_sigma2[p] = $sqrt(spacing * noise2_white * noise2_corner);
            for (int c = 0; c < 2; c++) begin
                flicker1[c][p] = flicker_sigma1[p] * gaussian();
                flicker2[c][p] = flicker_sigma2[p] * gaussian();
            end
        end
    endtask

    task automatic draw_noise(output real n1 [2], output real n2 [2]);
        for (int c = 0; c < 2; c++) begin
            n1[c] = 0;
            n2[c] = 0;
            if (!noise_on) continue;

            // white: a sample held for one period has variance S / (2 PERIOD)
            n1[c] = $sqrt(noise1_white / (2.0 * PERIOD)) * gaussian();
            n2[c] = $sqrt(noise2_white / (2.0 * PERIOD)) * gaussian();

            for (int p = 0; p < FLICKER_POLES; p++) begin
                real spread = $sqrt(1.0 - flicker_decay[p] ** 2);
                flicker1[c][p] = flicker_decay[p] * flicker1[c][p] + flicker_sigma1[p] * spread * gaussian();
                flicker2[c][p] = flicker_decay[p] * flicker2[c][p] + flicker_sigma2[p] * spread * gaussian();
                n1[c] += flicker1[c][p];
                n2[c] += flicker2[c][p];
            end
        end
    endtask

    // DAC current over the step that starts at `start` after the clock edge
    function automatic real dac_current(input int c, input real start);
        real overlap = (start + STEP < dac_end ? start + STEP : dac_end) - (start > dac_start ? start : dac_start);
        if (overlap <= 0) return 0;
        return (decision[c] ? charge1[c] : charge0[c]) / (dac_end - dac_start) * overlap / STEP;
    endfunction

    // Slope of a closed loop's output and of its inner state q, first order where lag is zero.
    // With p = ideal / (1 + s tau + (s lag)^2) and q = dp/dt the output is p + zero q, so
    // dq/dt = (ideal - output - (tau - zero) q) / lag^2 and the output moves by q + zero dq/dt;
    // without a zero q is the output's own slope.
    function automatic void closed_loop(input real ideal, input real response, input real slope_now, input real tau,
                                        input real lag, input real zero, output real response_slope,
                                        output real slope_slope);
        if (lag > 0) begin
            slope_slope = (ideal - response - (tau - zero) * slope_now) / (lag * lag);
            response_slope = slope_now + zero * slope_slope;
        end else begin
            response_slope = (ideal - response) / tau;
            slope_slope = 0;
        end
    endfunction

    // state per channel: x1, v1, u1, x2, v2, u2
    function automatic void derivatives(input real state [2][6], input real drive [2], input real dac [2],
                                        input real n1 [2], input real n2 [2], output real slope [2][6]);
        // each closed loop first, since int1's cross-coupling takes the other channel's slope
        for (int c = 0; c < 2; c++)
            closed_loop(state[c][0], state[c][1], state[c][2], tau1[c], lag1[c], zero1[c], slope[c][1], slope[c][2]);
        for (int c = 0; c < 2; c++) begin
            int other = 1 - c;
            real s = c == 0 ? 1.0 : -1.0;
            slope[c][0] = k1[c] * (drive[c] + n1[c] - dac[c])
                          - s * w1[c] * (state[other][1] - cross1[c] * slope[other][1]) - leak1(c, state[c][1]);
            slope[c][3] = k2[c] * (state[c][1] + n2[c]) - s * w2[c] * state[other][4] - leak2(c, state[c][4]);
            closed_loop(state[c][3], state[c][4], state[c][5], tau2[c], lag2[c], 0.0, slope[c][4], slope[c][5]);
        end
    endfunction

    // one sub-step, second-order Runge-Kutta (Heun)
    task automatic advance(input real drive [2], input real start, input real n1 [2], input real n2 [2]);
        real state [2][6], slope [2][6], predicted [2][6], corrected [2][6];
        real dac [2];
        for (int c = 0; c < 2; c++) begin
            state[c] = '{x1[c], v1[c], u1[c], x2[c], v2[c], u2[c]};
            dac[c] = dac_current(c, start);
        end
        derivatives(state, drive, dac, n1, n2, slope);
        for (int c = 0; c < 2; c++)
            for (int m = 0; m < 6; m++) predicted[c][m] = state[c][m] + STEP * slope[c][m];
        derivatives(predicted, drive, dac, n1, n2, corrected);
        for (int c = 0; c < 2; c++) begin
            x1[c] = state[c][0] + 0.5 * STEP * (slope[c][0] + corrected[c][0]);
            v1[c] = state[c][1] + 0.5 * STEP * (slope[c][1] + corrected[c][1]);
            u1[c] = state[c][2] + 0.5 * STEP * (slope[c][2] + corrected[c][2]);
            x2[c] = state[c][3] + 0.5 * STEP * (slope[c][3] + corrected[c][3]);
            v2[c] = state[c][4] + 0.5 * STEP * (slope[c][4] + corrected[c][4]);
            u2[c] = state[c][5] + 0.5 * STEP * (slope[c][5] + corrected[c][5]);
        end
    endtask

    function automatic logic decide(input int c, input real v1_now, input real v2_now);
        real position, t;
        int k;
        position = (v2_now - cmp_low) / cmp_step;
        k = int'($floor(position));
        if (k < 0) k = 0;
        if (k > CMP_LEVELS - 2) k = CMP_LEVELS - 2;
        t = threshold[c][k] + (position - k) * (threshold[c][k + 1] - threshold[c][k]);
        return v1_now > t;
    endfunction

    // One clock period from the edge: the decision is interpolated between the sub-steps around
    // cmp_delay, and the DAC pulse that follows uses it. A replay holds the decision it was given.
    task automatic run_period(input real drive_i [SUBSTEPS], input real drive_q [SUBSTEPS]);
        real n1 [2], n2 [2];

        // noise is drawn once a period and held: the loop samples once a period, and the
        // in-band density is what counts
        draw_noise(n1, n2);
        for (int n = 0; n < SUBSTEPS; n++) begin
            real start = n * STEP;
            real before_1 [2] = v1, before_2 [2] = v2;
            advance('{drive_i[n], drive_q[n]}, start, n1, n2);
            if (!held && start <= cmp_delay && cmp_delay < start + STEP) begin
                real share = (cmp_delay - start) / STEP;
                for (int c = 0; c < 2; c++)
                    decision[c] = decide(c, before_1[c] + share * (v1[c] - before_1[c]),
                                         before_2[c] + share * (v2[c] - before_2[c]));
            end
        end
    endtask

    task automatic reset_state();
        for (int c = 0; c < 2; c++) begin
            hint1[c] = 0;
            hint2[c] = 0;
            x1[c] = 0;
            v1[c] = 0;
            u1[c] = 0;
            x2[c] = 0;
            v2[c] = 0;
            u2[c] = 0;
            decision[c] = 1'b0;
        end
    endtask

    // the testbench loads the parameters before its first period
    task automatic load();
        string path;
        int unsigned noise_seed = 1;
        if (!$value$plusargs("params=%s", path)) begin
            $display("pawdsm_model: give +params=FILE");
            $fatal(1);
        end
        noise_on = !$test$plusargs("quiet");
        read_parameters(path);
        if (!$value$plusargs("curve1=%s", path)) path = "ota1_curve.txt";
        read_curve(path, curve1_in, curve1_out, curve1_count, gain1);
        if (!$value$plusargs("curve2=%s", path)) path = "ota2_curve.txt";
        read_curve(path, curve2_in, curve2_out, curve2_count, gain2);
        void'($value$plusargs("seed=%d", noise_seed));
        random_state = 64'h9e3779b97f4a7c15 ^ longint'(noise_seed);
        if (noise_on) set_up_noise();
        reset_state();
    endtask

endmodule
