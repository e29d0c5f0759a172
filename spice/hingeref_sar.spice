* hingeref-sar converter top
* Needs the leaf cells, spice/comparator.spice, spice/reference.spice and one view of sar_logic
* (spice/sar_logic_cosim.spice for RTL, build/flow/sar_logic.spice for the routed kit cells).

.subckt hingeref_sar vdd vss vrefp vrefn vinp vinn clk rst_n test_mode
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid test_bit test_phase

* Bias and scaled reference
xbias vdd vss vbn vbp bias
xreference vdd vss vrefp vrefn vbn vbp vcm vfp vfn vfm reference

* Sampling
xsample_p vdd vss track vinp cp16 cp8 cp4 cp2 cp1 cpt bootstrap_switch
xsample_n vdd vss track vinn cn16 cn8 cn4 cn2 cn1 cnt bootstrap_switch
xtop_p vdd vss sample top_p vcm top_switch
xtop_n vdd vss sample top_n vcm top_switch

* Arrays, coarse and fine on one top plate a side
xdac_p top_p cp16 cp8 cp4 cp2 cp1 cpt fp16 fp8 fp4 fp2 fp1 fpt vss cdac
xdac_n top_n cn16 cn8 cn4 cn2 cn1 cnt fn16 fn8 fn4 fn2 fn1 fnt vss cdac

* Estimate: comparator input and top-plate wiring
ctop_p top_p vss 150f
ctop_n top_n vss 150f

* Drivers. The coarse terminations sit at vrefn on P and vrefp on N in the coarse trials and are
* tied together in the fine trials, which adds the half coarse unit that the fine code needs
* around vfm. Every fine group rests on vfm outside the fine trials.
xcoarse_p vdd vss vrefp vrefn track coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0 vss hold
+ cp16 cp8 cp4 cp2 cp1 cpt coarse_driver
xcoarse_n vdd vss vrefp vrefn track coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0 vdd hold
+ cn16 cn8 cn4 cn2 cn1 cnt coarse_driver
xterm vdd vss share cpt cnt hold term_switch
xfine_p vdd vss vfp vfn vfm fine_p4 fine_p3 fine_p2 fine_p1 fine_p0 fine_p5 fine_en
+ fp16 fp8 fp4 fp2 fp1 fpt fine_driver
xfine_n vdd vss vfp vfn vfm fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_n5 fine_en
+ fn16 fn8 fn4 fn2 fn1 fnt fine_driver

* Comparator
xcomparator vdd vss top_p top_n clk comp_en sample vcm vbn vbp dec comparator

* Conversion logic
xlogic vdd vss clk rst_n test_mode dec sample track comp_en
+ coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_en share
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid test_bit test_phase sar_logic
.ends hingeref_sar
