`timescale 1ns / 1fs

// Replay of a transistor record: from the record's outputs v1, v2, their slopes and the ideal
// integrator states x1, x2 at each clock edge, with that period's bits and input, the model
// steps one period alone.
// Writes the model's v1, v2 and decisions at the next edge, one line a period.
module replay_tb;

    localparam int SUBSTEPS = 32;
    localparam real PERIOD = 15.625e-9;
    localparam real STEP = PERIOD / SUBSTEPS;
    localparam real PI = 3.14159265358979;

    pawdsm_model #(.SUBSTEPS(SUBSTEPS)) dut ();

    real amplitude, frequency = 500e3, phase, first_edge;
    string record_path, out_path;
    int record_file, out_file, code, count;

    initial begin
        real drive_i [SUBSTEPS], drive_q [SUBSTEPS];
        real v1 [2], v2 [2], ideal1 [2], ideal2 [2], slope1 [2], slope2 [2];
        int bit_i, bit_q;
        real angle;

        if (!$value$plusargs("record=%s", record_path) || !$value$plusargs("out=%s", out_path)
            || !$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("phase=%f", phase)
            || !$value$plusargs("first_edge=%f", first_edge)) begin
            $display("replay_tb: give +record, +out, +amplitude, +phase and +first_edge");
            $fatal(1);
        end
        dut.load();
        record_file = $fopen(record_path, "r");
        out_file = $fopen(out_path, "w");
        if (record_file == 0 || out_file == 0) begin
            $display("replay_tb: cannot open %s or %s", record_path, out_path);
            $fatal(1);
        end
        dut.held = 1;

        count = 0;
        while (!$feof(record_file)) begin
            code = $fscanf(record_file, "%f %f %f %f %f %f %f %f %f %f %f %f %d %d\n", v1[0], v1[1], v2[0], v2[1],
                           ideal1[0], ideal1[1], ideal2[0], ideal2[1], slope1[0], slope1[1], slope2[0], slope2[1],
                           bit_i, bit_q);
            if (code != 14) begin
                if (code > 0 || !$feof(record_file)) begin
                    $display("replay_tb: unreadable line %0d of %s", count + 1, record_path);
                    $fatal(1);
                end
                break;
            end

            for (int c = 0; c < 2; c++) begin
                // u1 is the inner slope of int1's closed loop, which its zero sets apart from v1's
                real lag = dut.lag1[c] * dut.lag1[c];
                dut.v1[c] = v1[c];
                dut.u1[c] = (slope1[c] - dut.zero1[c] * (ideal1[c] - v1[c]) / lag)
                            / (1.0 - dut.zero1[c] * (dut.tau1[c] - dut.zero1[c]) / lag);
                dut.x1[c] = ideal1[c];
                dut.v2[c] = v2[c];
                dut.u2[c] = slope2[c];
                dut.x2[c] = ideal2[c];
            end
            dut.decision[0] = bit_i[0];
            dut.decision[1] = bit_q[0];

            for (int m = 0; m < SUBSTEPS; m++) begin
                angle = 2.0 * PI * frequency * (first_edge + count * PERIOD + (m + 0.5) * STEP) + phase * PI / 180.0;
                drive_i[m] = amplitude * $cos(angle);
                drive_q[m] = amplitude * $sin(angle);
            end
            dut.run_period(drive_i, drive_q);
            $fwrite(out_file, "%.9e %.9e %.9e %.9e %0d %0d\n", dut.v1[0], dut.v1[1], dut.v2[0], dut.v2[1],
                    dut.decide(0, dut.v1[0], dut.v2[0]), dut.decide(1, dut.v1[1], dut.v2[1]));
            count++;
        end
        $fclose(record_file);
        $fclose(out_file);
        $display("replay_tb: %0d periods", count);
        $finish;
    end

endmodule
