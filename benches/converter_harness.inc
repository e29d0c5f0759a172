* Clock, supply, bench reference and converter for the whole-converter benches

.include benches/clock_supply.inc
.csparam vrefp_bench={vrefp}
.csparam vrefn_bench={vrefn}

* Input levels
.param lsb={1.6/1024}
.param vcmi=0.6
.param tstep=2n

* Bench reference, each line through 10 Ohm
vrefp_src vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn_src vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10

* Input sources vinp_src and vinn_src come from the bench, 50 Ohm a side
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* Starting guess for the operating point only. Without it the whole converter ran into NaN
* in gmin and source stepping at ss_cold once the fine arrays rested on vfm.
.nodeset v(vdd)={vdd} v(vrefp)={vrefp} v(vrefn)={vrefn} v(vinp)={vcmi} v(vinn)={vcmi}

xdut vdd vss vrefp vrefn vinp vinn clk rst_n test_mode
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid test_bit test_phase hingeref_sar
