// sar_logic for the converter benches: the product's logic, started at the end of its start-up
// hold. In the hold the converter sits in its reset state, which is where these benches start,
// so they skip its 12 frames of tracking (3 us of transient) and convert from the first frame.
`timescale 1ns / 1ps

module sar_logic_started (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic       dec,
    output logic       sample,
    output logic       track,
    output logic       comp_en,
    output logic [4:0] coarse_p,
    output logic [4:0] coarse_n,
    output logic [5:0] fine_p,
    output logic [5:0] fine_n,
    output logic       fine_en,
    output logic       share,
    output logic [9:0] code,
    output logic       valid,
    output logic       test_bit,
    output logic       test_phase
);

    sar_logic logic_core (.*);

    // The hold counter takes its end value as reset is released
    always @(posedge rst_n)
        logic_core.held = logic_core.HOLD_FRAMES;

endmodule
