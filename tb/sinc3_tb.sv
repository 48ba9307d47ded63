`timescale 1ns / 1ps

module sinc3_tb;

    localparam int WIDTH = 20;
    localparam int RATIO = 64;
    localparam int TAPS = 3 * (RATIO - 1) + 1;
    localparam int RUN = 400;
    localparam int PRINTED = 20;
    localparam longint FULL_SCALE = longint'(RATIO) * RATIO * RATIO;

    logic                    clk;
    logic                    rst_n = 1'b0;
    logic                    din = 1'b0;
    logic signed [WIDTH-1:0] dout;
    logic                    valid;

    longint taps [TAPS];
    bit     stream [$];
    int     words = 0;
    int     compared = 0;
    int     failures = 0;
    bit     top_compared = 1'b0;
    bit     bottom_compared = 1'b0;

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

    // (1 + z^-1 + ... + z^-63)^3
    task automatic make_taps();
        longint partial [TAPS];
        foreach (taps[i]) taps[i] = (i == 0) ? 1 : 0;
        repeat (3) begin
            foreach (partial[i]) begin
                partial[i] = 0;
                for (int j = 0; j < RATIO && j <= i; j++) partial[i] += taps[i - j];
            end
            foreach (taps[i]) taps[i] = partial[i];
        end
    endtask

    task automatic read_bits();
        string path;
        string line;
        int    fd;
        int    number = 0;

        if (!$value$plusargs("bits=%s", path)) $fatal(1, "no bits file: give +bits=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open bits file %s", path);

        while ($fgets(line, fd) != 0) begin
            number++;
            if ((line[0] != "0" && line[0] != "1")
                    || (line.len() > 1 && line[1] != "\n" && line[1] != "\r"))
                $fatal(1, "%s line %0d is not 0 or 1", path, number);
            stream.push_back(line[0] == "1");
        end
        $fclose(fd);
        if (stream.size() == 0) $fatal(1, "bits file %s is empty", path);
    endtask

    // samples before the first count as 0, as the cleared integrators and combs do
    function automatic longint reference(int newest);
        longint sum = 0;
        for (int i = 0; i < TAPS && i <= newest; i++)
            sum += stream[newest - i] ? taps[i] : -taps[i];
        return sum;
    endfunction

    task automatic fail(string message);
        failures++;
        if (failures <= PRINTED) $display("%s", message);
    endtask

    // Counting edges from the first with rst_n high, word m is strobed by edge 64m + 63 and its
    // newest sample is that of edge 64m + 60 (integ2, integ3 and dout add a clock each).
    task automatic check(int cycle);
        longint expected;

        if ($isunknown(valid)) begin
            fail($sformatf("cycle %0d: valid unknown", cycle));
            return;
        end
        if (valid != (cycle % RATIO == RATIO - 1)) begin
            fail($sformatf("cycle %0d: valid %0d", cycle, valid));
            return;
        end
        if (!valid) return;

        if ($isunknown(dout)) begin
            fail($sformatf("word %0d: got %0d, unknown bits", words, dout));
        end else begin
            expected = reference(cycle - 3);
            compared++;
            if (longint'(dout) != expected)
                fail($sformatf("word %0d: got %0d, expected %0d", words, dout, expected));
            if (expected == FULL_SCALE) top_compared = 1'b1;
            if (expected == -FULL_SCALE) bottom_compared = 1'b1;
        end
        words++;
    endtask

    initial begin
        if ($bits(dut.dout) != WIDTH)
            fail($sformatf("dout has %0d bits, %0d expected", $bits(dut.dout), WIDTH));

        make_taps();
        read_bits();
        repeat (RUN) stream.push_back(1'b1);
        repeat (RUN) stream.push_back(1'b0);

        repeat (4) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        din = stream[0];

        for (int cycle = 0; cycle < stream.size(); cycle++) begin
            @(negedge clk);
            check(cycle);
            if (cycle + 1 < stream.size()) din = stream[cycle + 1];
        end

        if (words != stream.size() / RATIO)
            fail($sformatf("%0d words strobed, %0d expected", words, stream.size() / RATIO));
        if (!top_compared) fail($sformatf("full scale +%0d never compared", FULL_SCALE));
        if (!bottom_compared) fail($sformatf("full scale -%0d never compared", FULL_SCALE));

        $display("failures = %0d", failures);
        $display("words = %0d", compared);
        $finish;
    end

endmodule
