// hingeref-sar on its real-number analog core, driven by the conversion logic of the product
`timescale 1ns / 1ps

module hingeref_sar_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  real        vinp,
    input  real        vinn,
    output logic [9:0] code,
    output logic       valid,
    output logic       test_bit,
    output logic       test_phase
);

    logic       sample, track, comp_en, fine_en, share, dec;
    logic [4:0] coarse_p, coarse_n;
    logic [5:0] fine_p, fine_n;

    sar_logic conversion (
        .clk, .rst_n, .test_mode, .dec, .sample, .track, .comp_en,
        .coarse_p, .coarse_n, .fine_p, .fine_n, .fine_en, .share,
        .code, .valid, .test_bit, .test_phase
    );

    sar_analog core (
        .clk, .sample, .track, .comp_en, .coarse_p, .coarse_n, .fine_p, .fine_n, .fine_en, .share,
        .vinp, .vinn, .dec
    );

endmodule
