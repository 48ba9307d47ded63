module sinc3 #(
    parameter int WIDTH = 20,
    parameter int RATIO = 64
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    din,
    output logic [WIDTH-1:0]        dout,
    output logic                    valid
);

    // the integrators wrap; the comb output is exact while the word fits WIDTH bits
    localparam int COUNT_WIDTH = $clog2(RATIO);

    logic signed [WIDTH-1:0] sample;
    logic signed [WIDTH-1:0] integ1, integ2, integ3;
    logic signed [WIDTH-1:0] comb1_in_d, comb2_in_d, comb3_in_d;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [COUNT_WIDTH-1:0]  count;
    logic                    decimate;

    // the cast takes -1 itself, because Yosys's Verilog reader turned -WIDTH'(1) into +1
    assign sample = din ? WIDTH'(1) : WIDTH'(-1);
    assign decimate = (count == COUNT_WIDTH'(RATIO - 1));

    // integrators at the bit rate
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
            count  <= '0;
        end else begin
            integ1 <= integ1 + sample;
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
            count  <= decimate ? '0 : count + 1'b1;
        end
    end

    // combs at the word rate
    assign comb1 = integ3 - comb1_in_d;
    assign comb2 = comb1 - comb2_in_d;
    assign comb3 = comb2 - comb3_in_d;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            comb1_in_d <= '0;
            comb2_in_d <= '0;
            comb3_in_d <= '0;
            dout       <= '0;
            valid      <= 1'b0;
        end else begin
            valid <= decimate;
            if (decimate) begin
                comb1_in_d <= integ3;
                comb2_in_d <= comb1;
                comb3_in_d <= comb2;
                dout       <= comb3;
            end
        end
    end

endmodule
