`timescale 1ns / 1ps

// self-checking bench of the CIC against a cascade of moving sums
module cic_bench;

    localparam int ORDER = 3;
    localparam int RATIO = 8;
    localparam int WIDTH = 11;
    localparam int CHANNELS = 2;

    // 65536 samples of all ones wrap the first integrator 32 times and the last one far more often
    localparam int LENGTH = 65536;
    localparam int OUTPUTS = LENGTH / RATIO;

    // output k holds the sums that end at input sample RATIO * k + LATENCY, counted from the first
    // rising edge with rst_n high, and valid rises after edge RATIO * k + RATIO - 1
    localparam int LATENCY = 4;

    localparam int SHOWN = 20;

    typedef enum int {RANDOM, DENSE, SPARSE, ONES, ZEROS, ALTERNATE} pattern_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bi = 1'b0;
    logic bq = 1'b0;
    logic signed [WIDTH-1:0] yi, yq;
    logic valid;

    cic dut (.clk, .rst_n, .bi, .bq, .yi, .yq, .valid);

    always #7.8125 clk = ~clk;

    bit stream [CHANNELS][LENGTH];
    int level [ORDER+1][LENGTH];
    int expected [CHANNELS][OUTPUTS];
    int failures = 0;
    int checked = 0;
    int seed = 1;

    function automatic int wrap(int value);
        int word;
        word = value & ((1 << WIDTH) - 1);
        return word >= (1 << (WIDTH - 1)) ? word - (1 << WIDTH) : word;
    endfunction

    function automatic bit draw(pattern_t pattern, int n);
        case (pattern)
            RANDOM: return $random(seed) & 1;
            DENSE: return ($random(seed) & 3) != 0;
            SPARSE: return ($random(seed) & 3) == 0;
            ONES: return 1'b1;
            ZEROS: return 1'b0;
            ALTERNATE: return n[0];
        endcase
    endfunction

    // moving sums of the recorded stream in full integers, with nothing before the first sample
    task automatic reference(int channel);
        for (int n = 0; n < LENGTH; n++)
            level[0][n] = stream[channel][n] ? 1 : -1;
        for (int stage = 1; stage <= ORDER; stage++)
            for (int n = 0; n < LENGTH; n++)
                level[stage][n] = (n > 0 ? level[stage][n-1] : 0) + level[stage-1][n]
                    - (n >= RATIO ? level[stage-1][n-RATIO] : 0);
        for (int k = 0; k < OUTPUTS; k++)
            expected[channel][k] = wrap(level[ORDER][RATIO * k + LATENCY]);
    endtask

    task automatic report(string segment, string what, int index, int got, int want);
        failures++;
        if (failures <= SHOWN)
            $display("cic_bench: %s, %s %0d: got %0d, expected %0d", segment, what, index, got, want);
    endtask

    task automatic run_segment(pattern_t pattern_i, pattern_t pattern_q);
        string segment;
        int outputs;

        segment = $sformatf("I %s, Q %s", pattern_i.name(), pattern_q.name());
        for (int n = 0; n < LENGTH; n++) begin
            stream[0][n] = draw(pattern_i, n);
            stream[1][n] = draw(pattern_q, n);
        end
        reference(0);
        reference(1);

        @(negedge clk);
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        bi = stream[0][0];
        bq = stream[1][0];

        outputs = 0;
        for (int n = 0; n < LENGTH; n++) begin
            @(negedge clk);
            if (valid !== (n % RATIO == RATIO - 1))
                report(segment, "valid after edge", n, valid, n % RATIO == RATIO - 1);
            if (valid === 1'b1 && outputs < OUTPUTS) begin
                if (yi !== expected[0][outputs])
                    report(segment, "I output", outputs, yi, expected[0][outputs]);
                if (yq !== expected[1][outputs])
                    report(segment, "Q output", outputs, yq, expected[1][outputs]);
                outputs++;
                checked += 2;
            end
            if (n + 1 < LENGTH) begin
                bi = stream[0][n+1];
                bq = stream[1][n+1];
            end
        end
        if (outputs != OUTPUTS)
            report(segment, "output count after edge", LENGTH - 1, outputs, OUTPUTS);
    endtask

    initial begin
        run_segment(RANDOM, RANDOM);
        run_segment(ONES, ZEROS);
        run_segment(ZEROS, ONES);
        run_segment(ALTERNATE, RANDOM);
        run_segment(RANDOM, ALTERNATE);
        run_segment(DENSE, SPARSE);
        run_segment(SPARSE, DENSE);

        if (failures > SHOWN)
            $display("cic_bench: %0d more mismatches not shown", failures - SHOWN);
        $display("cic_bench: %0d outputs checked in 7 segments of %0d samples", checked, LENGTH);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
