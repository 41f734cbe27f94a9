`timescale 1ns / 1fs

// Drives the model with up to two complex tones from the Norton source and writes one line of
// bits (I, Q) a period after the settling periods.
module model_tb;

    localparam int SUBSTEPS = 32;
    localparam real PERIOD = 15.625e-9;
    localparam real STEP = PERIOD / SUBSTEPS;
    localparam real PI = 3.14159265358979;
    localparam int TONES = 2;

    pawdsm_model #(.SUBSTEPS(SUBSTEPS)) dut ();

    real frequency [TONES], amplitude [TONES], phase [TONES];
    real first_edge = 500.1e-9;
    int periods, settle = 512;
    string bits_path;
    int bits_file;

    initial begin
        real drive_i [SUBSTEPS], drive_q [SUBSTEPS];
        real angle;

        if (!$value$plusargs("periods=%d", periods) || !$value$plusargs("bits=%s", bits_path)) begin
            $display("model_tb: give +periods=N and +bits=FILE");
            $fatal(1);
        end
        void'($value$plusargs("settle=%d", settle));
        void'($value$plusargs("first_edge=%f", first_edge));
        for (int k = 0; k < TONES; k++) begin
            frequency[k] = 0;
            amplitude[k] = 0;
            phase[k] = 0;
        end
        void'($value$plusargs("f0=%f", frequency[0]));
        void'($value$plusargs("a0=%f", amplitude[0]));
        void'($value$plusargs("p0=%f", phase[0]));
        void'($value$plusargs("f1=%f", frequency[1]));
        void'($value$plusargs("a1=%f", amplitude[1]));
        void'($value$plusargs("p1=%f", phase[1]));

        dut.load();
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) begin
            $display("model_tb: cannot write %s", bits_path);
            $fatal(1);
        end

        // a tone at +f has Q lagging I by 90 degrees; phases in degrees
        for (int n = 0; n < settle + periods; n++) begin
            for (int m = 0; m < SUBSTEPS; m++) begin
                drive_i[m] = 0;
                drive_q[m] = 0;
                for (int k = 0; k < TONES; k++) begin
                    angle = 2.0 * PI * frequency[k] * (first_edge + n * PERIOD + (m + 0.5) * STEP) + phase[k] * PI / 180.0;
                    drive_i[m] += amplitude[k] * $cos(angle);
                    drive_q[m] += amplitude[k] * $sin(angle);
                end
            end
            dut.run_period(drive_i, drive_q);
            if (n >= settle) $fwrite(bits_file, "%0d %0d\n", dut.decision[0], dut.decision[1]);
        end
        $fclose(bits_file);
        $display("model_tb: %0d periods", periods);
        $finish;
    end

endmodule
