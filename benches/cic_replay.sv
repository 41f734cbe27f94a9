`timescale 1ns / 1ps

// replays a recorded bitstream through the CIC and writes each decimated sample
module cic_replay;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bi = 1'b0;
    logic bq = 1'b0;
    logic signed [10:0] yi, yq;
    logic valid;

    cic dut (.clk, .rst_n, .bi, .bq, .yi, .yq, .valid);

    always #7.8125 clk = ~clk;

    string bits_path, out_path;
    int bits_file, out_file, count, code;
    int bit_i, bit_q;

    initial begin
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("cic_replay: give +bits=FILE and +out=FILE");
            $fatal(1);
        end
        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0) begin
            $display("cic_replay: cannot read %s", bits_path);
            $fatal(1);
        end
        out_file = $fopen(out_path, "w");

        repeat (2) @(posedge clk);
        rst_n <= 1'b1;

        count = 0;
        while (!$feof(bits_file)) begin
            code = $fscanf(bits_file, "%d %d\n", bit_i, bit_q);
            if (code != 2) begin
                if (!$feof(bits_file)) begin
                    $display("cic_replay: unreadable line after %0d bits", count);
                    $fatal(1);
                end
                break;
            end
            @(negedge clk);
            bi = bit_i[0];
            bq = bit_q[0];
            count++;
        end
        repeat (2) @(posedge clk);
        $fclose(out_file);
        $display("cic_replay: %0d bits", count);
        $finish;
    end

    always @(posedge clk)
        if (valid && out_file != 0)
            $fwrite(out_file, "%0d %0d\n", yi, yq);

endmodule
