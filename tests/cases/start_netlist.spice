* sar_logic flops and two gates, in the form of build/flow/sar_logic.spice
.subckt sar_logic vdd vss clk rst_n dec
x1_cycle_0__DFFE_PN0P q1 clk d1 rst_n vdd vss sg13g2_dfrbpq_1
x2_cycle_1__DFFE_PN0P q2 clk d2 rst_n vdd vss sg13g2_dfrbpq_1
x3_cycle_2__DFFE_PN0P q3 clk d3 rst_n vdd vss sg13g2_dfrbpq_1
x4_cycle_3__DFFE_PN0P q4 clk d4 rst_n vdd vss sg13g2_dfrbpq_1
x5_trial_0__DFFE_PN0P q5 clk d5 rst_n vdd vss sg13g2_dfrbpq_1
x6_trial_1__DFFE_PN0P q6 clk d6 rst_n vdd vss sg13g2_dfrbpq_1
x7_trial_2__DFFE_PN0P q7 clk d7 rst_n vdd vss sg13g2_dfrbpq_2
x8_trial_3__DFFE_PN0P q8 clk d8 rst_n vdd vss sg13g2_dfrbpq_1
x9_trial_4__DFFE_PN0P q9 clk d9 rst_n vdd vss sg13g2_dfrbpq_1
x10_trial_5__DFFE_PN0P q10 clk d10 rst_n vdd vss sg13g2_dfrbpq_1
x11_trial_6__DFFE_PN0P q11 clk d11 rst_n vdd vss sg13g2_dfrbpq_1
x12_trial_7__DFFE_PN0P q12 clk d12 rst_n vdd vss sg13g2_dfrbpq_1
x13_trial_8__DFFE_PN0P q13 clk d13 rst_n vdd vss sg13g2_dfrbpq_1
x14_trial_9__DFFE_PN1P q14 clk d14 rst_n vdd vss sg13g2_dfrbpq_2
x15_held_0__DFFE_PN0P q15 clk d15 rst_n vdd vss sg13g2_dfrbpq_1
x16_held_1__DFFE_PN0P q16 clk d16 rst_n vdd vss sg13g2_dfrbpq_1
x17_held_2__DFFE_PN0P q17 clk d17 rst_n vdd vss sg13g2_dfrbpq_1
x18_held_3__DFFE_PN0P q18 clk d18 rst_n vdd vss sg13g2_dfrbpq_1
x19_sample__DFF_PN1 q19 clk d19 rst_n vdd vss sg13g2_dfrbpq_1
x20_track__DFF_PN1 q20 clk d20 rst_n vdd vss sg13g2_dfrbpq_1
x21_fine_en__DFF_PN0 q21 clk d21 rst_n vdd vss sg13g2_dfrbpq_2
x22_share__DFF_PN0 q22 clk d22 rst_n vdd vss sg13g2_dfrbpq_1
x23_comp_en__DFF_PN0 q23 clk d23 rst_n vdd vss sg13g2_dfrbpq_1
x24_code_0__DFFE_PN0P q24 clk d24 rst_n vdd vss sg13g2_dfrbpq_1
x25_code_1__DFFE_PN0P q25 clk d25 rst_n vdd vss sg13g2_dfrbpq_1
x26_code_2__DFFE_PN0P q26 clk d26 rst_n vdd vss sg13g2_dfrbpq_1
x27_code_3__DFFE_PN0P q27 clk d27 rst_n vdd vss sg13g2_dfrbpq_1
x28_code_4__DFFE_PN0P q28 clk d28 rst_n vdd vss sg13g2_dfrbpq_2
x29_code_5__DFFE_PN0P q29 clk d29 rst_n vdd vss sg13g2_dfrbpq_1
x30_code_6__DFFE_PN0P q30 clk d30 rst_n vdd vss sg13g2_dfrbpq_1
x31_code_7__DFFE_PN0P q31 clk d31 rst_n vdd vss sg13g2_dfrbpq_1
x32_code_8__DFFE_PN0P q32 clk d32 rst_n vdd vss sg13g2_dfrbpq_1
x33_code_9__DFFE_PN0P q33 clk d33 rst_n vdd vss sg13g2_dfrbpq_1
x34_valid__DFF_PN0 q34 clk d34 rst_n vdd vss sg13g2_dfrbpq_1
x35_testing__DFF_PN0 q35 clk d35 rst_n vdd vss sg13g2_dfrbpq_2
x36_type_b__DFF_PN1 q36 clk d36 rst_n vdd vss sg13g2_dfrbpq_1
x37_stepped__DFF_PN0 q37 clk d37 rst_n vdd vss sg13g2_dfrbpq_1
x38_null_code_0__DFFE_PN0P q38 clk d38 rst_n vdd vss sg13g2_dfrbpq_1
x39_null_code_1__DFFE_PN0P q39 clk d39 rst_n vdd vss sg13g2_dfrbpq_1
x40_null_code_2__DFFE_PN0P q40 clk d40 rst_n vdd vss sg13g2_dfrbpq_1
x41_null_code_3__DFFE_PN0P q41 clk d41 rst_n vdd vss sg13g2_dfrbpq_1
x42_null_code_4__DFFE_PN1P q42 clk d42 rst_n vdd vss sg13g2_dfrbpq_2
x43_test_bit__DFF_PN0 q43 clk d43 rst_n vdd vss sg13g2_dfrbpq_1
x44_test_phase__DFF_PN0 q44 clk d44 rst_n vdd vss sg13g2_dfrbpq_1
x100_abc_1 n1 dec clk vdd vss sg13g2_nand2_1
x101_hold1 n2 n1 vdd vss sg13g2_dlygate4sd3_1
.ends sar_logic
