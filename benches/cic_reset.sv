`timescale 1ns / 1ps

// counts unknown output bits of the CIC from its first reset edge on
module cic_reset;

    localparam int WIDTH = 11;
    localparam int RESET_CYCLES = 4;
    localparam int RUN_CYCLES = 512;

    // every register, reset and input powers up unknown
    logic clk = 1'b0;
    logic rst_n;
    logic bi, bq;
    logic signed [WIDTH-1:0] yi, yq;
    logic valid;

    cic dut (.clk, .rst_n, .bi, .bq, .yi, .yq, .valid);

    always #7.8125 clk = ~clk;

    int unknown = 0;
    int checked = 0;
    int seed = 7;

    function automatic int count_unknown(logic [2*WIDTH:0] bits);
        int count = 0;
        for (int b = 0; b <= 2 * WIDTH; b++)
            if (bits[b] !== 1'b0 && bits[b] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check(string when, int cycle);
        int count;
        count = count_unknown({yi, yq, valid});
        if (count > 0 && unknown == 0)
            $display("cic_reset: first unknown output %s cycle %0d: yi %b, yq %b, valid %b", when, cycle, yi, yq, valid);
        unknown += count;
        checked++;
    endtask

    initial begin
        repeat (3) @(negedge clk);
        if (count_unknown({yi, yq, valid}) == 0)
            $fatal(1, "cic_reset: the outputs were known before reset, so the test has nothing to show");

        // the synchronous reset sets the outputs at its first edge, with the inputs still unknown
        rst_n = 1'b0;
        for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
            @(negedge clk);
            check("in reset", cycle);
        end

        rst_n = 1'b1;
        for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
            bi = $random(seed) & 1;
            bq = $random(seed) & 1;
            @(negedge clk);
            check("after reset", cycle);
        end

        $display("cic_reset: %0d output bits checked at each of %0d clocks", 2 * WIDTH + 1, checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
