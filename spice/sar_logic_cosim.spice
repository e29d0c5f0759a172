* sar_logic as RTL in d_cosim, behind bridges and kit output buffers
* The deck defines the model sar_logic_rtl (d_cosim, simulation="ivlng") on the compiled RTL.

.model sar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model sar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

.subckt sar_logic vdd vss clk rst_n test_mode dec sample track comp_en
+ coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_en share
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid test_bit test_phase

ain [clk rst_n test_mode dec] [d_clk d_rst_n d_test_mode d_dec] sar_logic_in

artl [d_clk d_rst_n d_test_mode d_dec]
+ [d_sample d_track d_comp_en d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_cn4 d_cn3 d_cn2 d_cn1 d_cn0
+  d_fp5 d_fp4 d_fp3 d_fp2 d_fp1 d_fp0 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0 d_fine_en d_share
+  d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_valid d_test_bit d_test_phase] sar_logic_rtl

aout [d_sample d_track d_comp_en d_cp4 d_cp3 d_cp2 d_cp1 d_cp0 d_cn4 d_cn3 d_cn2 d_cn1 d_cn0
+  d_fp5 d_fp4 d_fp3 d_fp2 d_fp1 d_fp0 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0 d_fine_en d_share]
+ [a_sample a_track a_comp_en a_cp4 a_cp3 a_cp2 a_cp1 a_cp0 a_cn4 a_cn3 a_cn2 a_cn1 a_cn0
+  a_fp5 a_fp4 a_fp3 a_fp2 a_fp1 a_fp0 a_fn5 a_fn4 a_fn3 a_fn2 a_fn1 a_fn0 a_fine_en a_share] sar_logic_out

* Result lines need no drive of their own
aresult [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+  d_valid d_test_bit d_test_phase]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid test_bit test_phase] sar_logic_out

* Kit buffers give the analog blocks the edges and drive of the synthesised logic. They take
* their supply through vbuffers, so that the power bench can tell their current from the
* analog's.
vbuffers vdd vdd_buffers 0
* sample drives both top switches and the comparator, track both bootstrap circuits and both
* coarse drivers, so each gets the strongest buffer; every other line drives one input
xbsample sample a_sample vdd_buffers vss sg13g2_buf_4
xbtrack track a_track vdd_buffers vss sg13g2_buf_4
xbcomp_en comp_en a_comp_en vdd_buffers vss sg13g2_buf_1
xbcp4 coarse_p4 a_cp4 vdd_buffers vss sg13g2_buf_1
xbcp3 coarse_p3 a_cp3 vdd_buffers vss sg13g2_buf_1
xbcp2 coarse_p2 a_cp2 vdd_buffers vss sg13g2_buf_1
xbcp1 coarse_p1 a_cp1 vdd_buffers vss sg13g2_buf_1
xbcp0 coarse_p0 a_cp0 vdd_buffers vss sg13g2_buf_1
xbcn4 coarse_n4 a_cn4 vdd_buffers vss sg13g2_buf_1
xbcn3 coarse_n3 a_cn3 vdd_buffers vss sg13g2_buf_1
xbcn2 coarse_n2 a_cn2 vdd_buffers vss sg13g2_buf_1
xbcn1 coarse_n1 a_cn1 vdd_buffers vss sg13g2_buf_1
xbcn0 coarse_n0 a_cn0 vdd_buffers vss sg13g2_buf_1
xbfp5 fine_p5 a_fp5 vdd_buffers vss sg13g2_buf_1
xbfp4 fine_p4 a_fp4 vdd_buffers vss sg13g2_buf_1
xbfp3 fine_p3 a_fp3 vdd_buffers vss sg13g2_buf_1
xbfp2 fine_p2 a_fp2 vdd_buffers vss sg13g2_buf_1
xbfp1 fine_p1 a_fp1 vdd_buffers vss sg13g2_buf_1
xbfp0 fine_p0 a_fp0 vdd_buffers vss sg13g2_buf_1
xbfn5 fine_n5 a_fn5 vdd_buffers vss sg13g2_buf_1
xbfn4 fine_n4 a_fn4 vdd_buffers vss sg13g2_buf_1
xbfn3 fine_n3 a_fn3 vdd_buffers vss sg13g2_buf_1
xbfn2 fine_n2 a_fn2 vdd_buffers vss sg13g2_buf_1
xbfn1 fine_n1 a_fn1 vdd_buffers vss sg13g2_buf_1
xbfn0 fine_n0 a_fn0 vdd_buffers vss sg13g2_buf_1
xbfine_en fine_en a_fine_en vdd_buffers vss sg13g2_buf_4
xbshare share a_share vdd_buffers vss sg13g2_buf_1
.ends sar_logic
