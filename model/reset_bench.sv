// Reset test of sar_logic: every output must be known while reset is held, from the first
// clock edge on, and at every clock edge of the conversions and test frames after it. It
// prints "unknown_outputs = N", the number of output ports that were ever X or Z.
`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD = 15.625;
    localparam int HOLD_FRAMES = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    logic       dec = 1'b0;
    logic       sample, track, comp_en, fine_en, share, valid, test_bit, test_phase;
    logic [4:0] coarse_p, coarse_n;
    logic [5:0] fine_p, fine_n;
    logic [9:0] code;

    sar_logic dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // One flag a port, set the first time any of its bits is X or Z
    localparam int PORTS = 13;
    logic [PORTS-1:0] unknown = '0;
    logic checking = 1'b0;

    always @(negedge clk) begin
        if (checking) begin
            unknown[0]  |= $isunknown(sample);
            unknown[1]  |= $isunknown(track);
            unknown[2]  |= $isunknown(comp_en);
            unknown[3]  |= $isunknown(coarse_p);
            unknown[4]  |= $isunknown(coarse_n);
            unknown[5]  |= $isunknown(fine_p);
            unknown[6]  |= $isunknown(fine_n);
            unknown[7]  |= $isunknown(fine_en);
            unknown[8]  |= $isunknown(code);
            unknown[9]  |= $isunknown(valid);
            unknown[10] |= $isunknown(test_bit);
            unknown[11] |= $isunknown(test_phase);
            unknown[12] |= $isunknown(share);
        end
    end

    // Decisions from a fixed pattern, changed at the falling edge as the latch does
    int unsigned pattern = 32'h1d87_2b41;
    always @(negedge clk) begin
        pattern = {pattern[30:0], pattern[31] ^ pattern[21] ^ pattern[1] ^ pattern[0]};
        dec <= pattern[0];
    end

    string names [PORTS] = '{"sample", "track", "comp_en", "coarse_p", "coarse_n", "fine_p",
                             "fine_n", "fine_en", "code", "valid", "test_bit", "test_phase",
                             "share"};

    initial begin
        // Registers start unknown; reset is held from time zero and checked from the first edge
        @(posedge clk);
        #1 checking = 1'b1;
        repeat (3) @(posedge clk);
        #3 rst_n = 1'b1;
        repeat ((HOLD_FRAMES + 5) * 16) @(posedge clk);
        test_mode = 1'b1;
        repeat (5 * 16) @(posedge clk);
        test_mode = 1'b0;
        repeat (3 * 16) @(posedge clk);
        #1;
        foreach (names[i])
            if (unknown[i])
                $display("unknown after reset: %s", names[i]);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
