* Clock, reset, test mode and supply of the whole-converter benches and the logic's power run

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

* Supply through its source impedance. The supply is constant unless a deck sets supply_ramp
* after this include, which ramps it up from zero over that time, from time zero.
.param supply_ramp=0
vsupply vdd_src 0 pwl(0 {supply_ramp > 0 ? 0 : vdd} {supply_ramp + 1n} {vdd})
rsupply vdd_src vdd 0.5
vground vss 0 0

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
