`timescale 1ns / 1ps

module sinc3_reset_tb;

    localparam int WIDTH = 20;
    localparam int CYCLES = 300;

    logic                    clk;
    logic                    rst_n = 1'b0;
    logic                    din;
    logic signed [WIDTH-1:0] dout;
    logic                    valid;
    logic [15:0]             lfsr;
    int                      unknown_cycles = 0;
    int                      cycles = 0;

    sinc3 dut (
        .clk(clk),
        .rst_n(rst_n),
        .din(din),
        .dout(dout),
        .valid(valid)
    );

    initial begin
        clk = 1'b0;
        forever #25 clk = ~clk;
    end

    // lfsr x^16 + x^14 + x^13 + x^11 + 1
    assign din = lfsr[0];
    always @(posedge clk)
        if (!rst_n) lfsr <= 16'hace1;
        else lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};

    initial begin
        #1;
        if (!$isunknown({dout, valid})) $fatal(1, "outputs known before reset: the test would prove nothing");

        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        // reset is synchronous: checks start after the last edge that samples rst_n low
        repeat (CYCLES) begin
            @(negedge clk);
            if ($isunknown({dout, valid})) unknown_cycles++;
            cycles++;
        end

        $display("unknown_cycles = %0d", unknown_cycles);
        $display("cycles = %0d", cycles);
        $finish;
    end

endmodule
