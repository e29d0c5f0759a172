// Conversion logic of hingeref-sar.
// A frame is 16 clock cycles: the input is tracked in cycles 15 and 0 to 4, the ten trials run
// MSB first in cycles 5 to 14, and cycle 15 registers the code and asserts valid. Every output
// is a register or its complement, so the DAC lines change only at rising edges and the latch
// fires at the falling edge in between. The upper five bits drive the coarse array against the
// full reference, the lower five the fine array against the scaled one. The fine array floats
// (fine_en low) from the last tracking cycle, while the top plates are still held, through the
// five coarse trials, so coarse steps never kick the scaled reference. It is driven again from
// the first fine trial on.
`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       dec,          // 1 when top_p > top_n, so the trial level is above the input
    output logic       sample,
    output logic       comp_en,
    output logic [4:0] coarse_p,
    output logic [4:0] coarse_n,
    output logic [5:0] fine_p,       // bit 5 is the fine termination unit
    output logic [5:0] fine_n,
    output logic       fine_en,      // 0 floats every fine group
    output logic [9:0] code,
    output logic       valid,
    output logic       test_bit,
    output logic       test_phase
);

    localparam logic [3:0] LAST_TRACK = 4'd4;
    localparam logic [3:0] LAST_COARSE = 4'd9;
    localparam logic [3:0] LAST_TRIAL = 4'd14;
    localparam logic [9:0] START = 10'b10_0000_0000;

    logic [3:0] cycle;
    logic [9:0] trial;
    logic [3:0] bit_index;
    logic [9:0] trial_bit;
    logic [9:0] decided;
    logic       tracking_next;
    logic [9:0] trial_next;

    // Bit under trial in the current cycle, MSB in cycle 5; no bit outside the trials
    assign bit_index = LAST_TRIAL - cycle;
    assign trial_bit = 10'd1 << bit_index;

    // Keep the bit when the trial level is not above the input, then try the next one
    assign decided    = dec ? (trial & ~trial_bit) : trial;
    assign trial_next = decided | (trial_bit >> 1);

    assign tracking_next = (cycle >= LAST_TRIAL) || (cycle < LAST_TRACK);

    // Frame counter and search register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= 4'd0;
            trial   <= START;
            sample  <= 1'b1;
            fine_en <= 1'b1;
            comp_en <= 1'b0;
            code    <= 10'd0;
            valid   <= 1'b0;
        end else begin
            cycle   <= cycle + 4'd1;
            sample  <= tracking_next;
            fine_en <= (cycle < LAST_TRACK - 4'd1) || (cycle >= LAST_COARSE);
            comp_en <= (cycle >= LAST_TRACK) && (cycle < LAST_TRIAL);
            valid   <= (cycle == LAST_TRIAL);

            if (cycle > LAST_TRACK && cycle <= LAST_TRIAL)
                trial <= (cycle == LAST_TRIAL) ? START : trial_next;

            if (cycle == LAST_TRIAL)
                code <= decided;
        end
    end

    // Raw decisions for the tester; the ratio frames of the test mode are not built yet
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_bit   <= 1'b0;
            test_phase <= 1'b0;
        end else begin
            test_bit   <= test_mode && dec && (cycle > LAST_TRACK) && (cycle <= LAST_TRIAL);
            test_phase <= test_mode && (cycle == LAST_TRACK + 4'd1);
        end
    end

    // DAC lines: P follows the trial code, N its complement, fine terminations at their start state
    assign coarse_p = trial[9:5];
    assign coarse_n = ~trial[9:5];
    assign fine_p   = {1'b0, trial[4:0]};
    assign fine_n   = {1'b1, ~trial[4:0]};

endmodule
