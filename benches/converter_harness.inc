* Clock, supply, bench reference and converter for the whole-converter benches

* Clock and frame
.param tclk=15.625n
.param tframe={16*tclk}
.param tedge=4n
.param trst=12n
* Start of the first conversion after reset. The logic's start-up hold (12 frames of
* tracking) is skipped by a bench that runs sar_logic_started, and a bench that runs the
* product's sar_logic sets thold={12*tframe} after this include.
.param thold=0
.csparam hold_time={thold}
.param tsample0={tedge+5*tclk+thold}
.csparam supply={vdd}
.csparam vrefp_bench={vrefp}
.csparam vrefn_bench={vrefn}

* Input levels
.param lsb={1.6/1024}
.param vcmi=0.6
.param tstep=2n

* Supply and bench reference, each through its source impedance. The supply is constant
* unless a deck sets supply_ramp after this include, which ramps it up from zero over that
* time, from time zero.
.param supply_ramp=0
vsupply vdd_src 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {supply_ramp + 1n} {vdd})
rsupply vdd_src vdd 0.5
vground vss 0 0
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

* Clock through 50 Ohm with 100 ps edges and a high phase of duty*tclk, and reset from
* the tester. A deck that starts the routed logic in its state at the end of the hold sets
* reset_released=1, which keeps rst_n high from time zero.
.param reset_released=0
vclk_src clk_src 0 pulse(0 {vdd} {tedge} 100p 100p {duty*tclk-100p} {tclk})
rclk clk_src clk 50
vrst_src rst_src 0 pwl(0 {reset_released ? vdd : 0} {trst} {reset_released ? vdd : 0}
+ {trst+200p} {vdd})
rrst rst_src rst_n 50

* Test mode from the tester through 1 kOhm, low unless a deck sets test_level=1 after this
* include (the last .param of a name wins in ngspice)
.param test_level=0
vtest_src test_src vss {test_level*vdd}
rtest test_src test_mode 1k

xdut vdd vss vrefp vrefn vinp vinn clk rst_n test_mode
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid test_bit test_phase hingeref_sar
