// third-order CIC decimator by 8 for the I and Q bitstreams
module cic #(
    parameter int ORDER = 3,
    parameter int RATIO = 8,
    parameter int WIDTH = 11
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    bi,
    input  logic                    bq,
    output logic signed [WIDTH-1:0] yi,
    output logic signed [WIDTH-1:0] yq,
    output logic                    valid
);

    localparam int CHANNELS = 2;

    // bit 1 counts +1, bit 0 counts -1; wrap-around is exact modulo 2^WIDTH
    logic signed [WIDTH-1:0] sample [CHANNELS];
    logic signed [WIDTH-1:0] integrator [CHANNELS][ORDER];
    logic signed [WIDTH-1:0] comb_delay [CHANNELS][ORDER];
    logic signed [WIDTH-1:0] comb [CHANNELS][ORDER+1];
    logic [$clog2(RATIO)-1:0] phase;

    assign sample[0] = bi ? WIDTH'(1) : -WIDTH'(1);
    assign sample[1] = bq ? WIDTH'(1) : -WIDTH'(1);

    // integrators at the input rate
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            for (int channel = 0; channel < CHANNELS; channel++)
                for (int stage = 0; stage < ORDER; stage++)
                    integrator[channel][stage] <= '0;
        end else begin
            for (int channel = 0; channel < CHANNELS; channel++) begin
                integrator[channel][0] <= integrator[channel][0] + sample[channel];
                for (int stage = 1; stage < ORDER; stage++)
                    integrator[channel][stage] <= integrator[channel][stage] + integrator[channel][stage-1];
            end
        end
    end

    // combs at the output rate
    always_comb begin
        for (int channel = 0; channel < CHANNELS; channel++) begin
            comb[channel][0] = integrator[channel][ORDER-1];
            for (int stage = 0; stage < ORDER; stage++)
                comb[channel][stage+1] = comb[channel][stage] - comb_delay[channel][stage];
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= '0;
            valid <= 1'b0;
            yi <= '0;
            yq <= '0;
            for (int channel = 0; channel < CHANNELS; channel++)
                for (int stage = 0; stage < ORDER; stage++)
                    comb_delay[channel][stage] <= '0;
        end else begin
            phase <= phase + 1'b1;
            valid <= phase == RATIO - 1;
            if (phase == RATIO - 1) begin
                for (int channel = 0; channel < CHANNELS; channel++)
                    for (int stage = 0; stage < ORDER; stage++)
                        comb_delay[channel][stage] <= comb[channel][stage];
                yi <= comb[0][ORDER];
                yq <= comb[1][ORDER];
            end
        end
    end

endmodule
