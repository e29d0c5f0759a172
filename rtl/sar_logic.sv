// Conversion logic of hingeref-sar.
// A frame is 16 clock cycles: the input is tracked in cycles 15 and 0 to 4, the ten trials run
// MSB first in cycles 5 to 14, and cycle 15 registers the code and asserts valid. The upper five
// bits drive the coarse array against the full reference and the lower five the fine array
// against the scaled one. Outside the fine trials every fine group rests on the midpoint of the
// scaled reference (fine_en low), where the kicks of the two sides cancel, and in the fine trials
// the coarse terminations are tied together (share), which adds the half coarse unit that the
// fine array's range around that midpoint needs.
// In test mode every frame measures the reference ratio instead: the P side steps between its
// coarse LSB and its whole fine array, and a 5-bit search on the N fine array nulls the result.
// Frames alternate between the two directions of that step (type A and type B).
// After reset the converter runs HOLD_FRAMES frames with no trials and valid low, while the
// reference settles from power-up; conversions and test frames start after that.
`timescale 1ns / 1ps

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,    // sampled once a frame, at the end of its last trial
    input  logic       dec,          // 1 when top_p > top_n
    output logic       sample,       // top plates held at vcm, offset stored
    output logic       track,        // bootstrapped switches on, coarse drivers off
    output logic       comp_en,
    output logic [4:0] coarse_p,
    output logic [4:0] coarse_n,
    output logic [5:0] fine_p,       // bit 5 is the fine termination unit
    output logic [5:0] fine_n,
    output logic       fine_en,      // 0 rests every fine group on vfm
    output logic       share,        // coarse terminations three-stated and tied together
    output logic [9:0] code,
    output logic       valid,
    output logic       test_bit,
    output logic       test_phase
);

    localparam logic [3:0] LAST_TRACK = 4'd4;
    localparam logic [3:0] LAST_COARSE = 4'd9;
    localparam logic [3:0] LAST_TRIAL = 4'd14;
    localparam logic [9:0] START = 10'b10_0000_0000;

    // Start-up hold: 12 frames (3 us) cover the 2 us reference start-up and its settling. The
    // hold frames still track and sample as usual, so that the bootstrap capacitors, which
    // charge only while their switches are off, are charged for the first conversion.
    localparam logic [3:0] HOLD_FRAMES = 4'd12;

    // Test frame: P step in cycle 6, null search in cycles 8 to 12
    localparam logic [3:0] STEP = 4'd6;
    localparam logic [3:0] FIRST_NULL = 4'd8;
    localparam logic [3:0] LAST_NULL = 4'd12;
    localparam logic [4:0] MID = 5'b1_0000;

    logic [3:0] cycle;
    logic [9:0] trial;
    logic [3:0] bit_index;
    logic [9:0] trial_bit;
    logic [9:0] decided;
    logic       tracking_next;
    logic [9:0] trial_next;

    logic [3:0] held;        // frames of the start-up hold that have ended
    logic       holding;     // this frame samples but makes no trial
    logic       hold_next;   // the next frame holds too, valid in the last cycle of a frame
    logic       testing_next;

    logic       testing;     // this frame measures the ratio
    logic       type_b;      // this test frame steps from the fine array to the coarse LSB
    logic       stepped;     // the P step has been made
    logic       test_step;   // P fine array high, P coarse LSB low
    logic [4:0] null_code;
    logic [4:0] null_bit;
    logic [4:0] null_kept;

    // Bit under trial in the current cycle, MSB in cycle 5; no bit outside the trials
    assign bit_index = LAST_TRIAL - cycle;
    assign trial_bit = 10'd1 << bit_index;

    // Keep the bit when the trial level is not above the input, then try the next one
    assign decided    = dec ? (trial & ~trial_bit) : trial;
    assign trial_next = decided | (trial_bit >> 1);

    assign tracking_next = (cycle >= LAST_TRIAL) || (cycle < LAST_TRACK);

    assign holding      = held != HOLD_FRAMES;
    assign hold_next    = holding && (held != HOLD_FRAMES - 4'd1);
    assign testing_next = test_mode && !hold_next;

    // Start-up hold
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            held <= 4'd0;
        else if (holding && cycle == LAST_TRIAL)
            held <= held + 4'd1;
    end

    // Null search on the N side: top_n rises with every unit at vfp, so keep the bit while
    // top_p is still above it
    assign null_bit  = 5'd1 << (LAST_NULL - cycle);
    assign null_kept = dec ? null_code : (null_code & ~null_bit);

    // Frame counter and conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= 4'd0;
            trial   <= START;
            sample  <= 1'b1;
            track   <= 1'b1;
            fine_en <= 1'b0;
            share   <= 1'b0;
            comp_en <= 1'b0;
            code    <= 10'd0;
            valid   <= 1'b0;
        end else begin
            cycle   <= cycle + 4'd1;
            sample  <= tracking_next;
            valid   <= !testing && !holding && (cycle == LAST_TRIAL);

            if (cycle == LAST_TRIAL) begin
                track   <= !testing_next;
                fine_en <= testing_next;
                share   <= 1'b0;
                comp_en <= 1'b0;
            end else if (testing) begin
                track   <= 1'b0;
                fine_en <= 1'b1;
                share   <= 1'b0;
                comp_en <= (cycle >= FIRST_NULL - 4'd1) && (cycle < LAST_NULL);
            end else begin
                track   <= tracking_next;
                fine_en <= !holding && (cycle >= LAST_COARSE) && (cycle < LAST_TRIAL);
                share   <= !holding && (cycle >= LAST_COARSE) && (cycle < LAST_TRIAL);
                comp_en <= !holding && (cycle >= LAST_TRACK) && (cycle < LAST_TRIAL);
            end

            if (!holding && cycle > LAST_TRACK && cycle <= LAST_TRIAL)
                trial <= (cycle == LAST_TRIAL) ? START : trial_next;

            if (!testing && !holding && cycle == LAST_TRIAL)
                code <= decided;
        end
    end

    // Test frames, A and B in turn from the first one
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            testing    <= 1'b0;
            type_b     <= 1'b1;
            stepped    <= 1'b0;
            null_code  <= MID;
            test_bit   <= 1'b0;
            test_phase <= 1'b0;
        end else begin
            if (cycle == LAST_TRIAL) begin
                testing   <= testing_next;
                type_b    <= testing && test_mode && !type_b;
                stepped   <= 1'b0;
                null_code <= MID;
            end else if (testing) begin
                if (cycle == STEP - 4'd1)
                    stepped <= 1'b1;
                if (cycle >= FIRST_NULL && cycle <= LAST_NULL)
                    null_code <= null_kept | (null_bit >> 1);
            end

            // Raw decisions one cycle after each null trial; test_phase holds the frame type
            // (1 for A) from the first decision on, so it changes with every frame's first bit
            if (testing && cycle >= FIRST_NULL && cycle <= LAST_NULL)
                test_bit <= dec;
            else
                test_bit <= 1'b0;
            if (testing && cycle == FIRST_NULL)
                test_phase <= !type_b;
            else if (!testing)
                test_phase <= 1'b0;
        end
    end

    // DAC lines. In a conversion P follows the trial code and N its complement, with the fine
    // terminations at their start state. In a test frame the P side holds its coarse LSB
    // against its whole fine array, termination included, and steps between them; the N
    // coarse groups stay put while the N fine groups run the search.
    assign test_step = stepped ^ type_b;
    assign coarse_p = testing ? {4'b0000, !test_step} : trial[9:5];
    assign coarse_n = testing ? 5'b11110 : ~trial[9:5];
    assign fine_p   = testing ? {6{test_step}} : {1'b0, trial[4:0]};
    assign fine_n   = testing ? {1'b1, null_code} : {1'b1, ~trial[4:0]};

endmodule
