* trial_timing: where each trial's clock phases go, whole converter on transistors

.include spice/comparator.spice
.include spice/reference.spice
.include spice/sar_logic_cosim.spice
.include spice/hingeref_sar.spice

* The logic starts at the end of its start-up hold (benches/sar_logic_started.sv)
.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_logic_started.vvp"]

.option method=gear reltol=1e-4
* The bootstrap capacitors float while the switches track at reset, so every node gets
* 1 TOhm to ground to give the operating point a path (tau of seconds on these nodes).
.option rshunt=1e12

* High phase of the clock, as a share of its period
.param duty=0.5
.include benches/converter_harness.inc

* Frame 0 warms up at mid-scale. Frame 1 sits near mid-scale, so the comparator sees
* small residues right after the large early steps, and frame 2 keeps alternate bits.
.param vd0=0
.param vd1={513.5*lsb-0.8}
.param vd2={341.5*lsb-0.8}
.param tc1={tsample0+1*tframe-160n}
.param tc2={tsample0+2*tframe-160n}
.csparam tclk_c={tclk}
.csparam duty_c={duty}

* Input, 50 Ohm a side with 2 ns steps
vinp_src vinp_src 0 pwl(0 {vcmi+vd0/2}
+ {tc1} {vcmi+vd0/2} {tc1+tstep} {vcmi+vd1/2}
+ {tc2} {vcmi+vd1/2} {tc2+tstep} {vcmi+vd2/2})
vinn_src vinn_src 0 pwl(0 {vcmi-vd0/2}
+ {tc1} {vcmi-vd0/2} {tc1+tstep} {vcmi-vd1/2}
+ {tc2} {vcmi-vd1/2} {tc2+tstep} {vcmi-vd2/2})

.save v(vdd) v(clk) v(xdut.sample) v(xdut.top_p) v(xdut.top_n)
+ v(xdut.xcomparator.p2p) v(xdut.xcomparator.p2n) v(xdut.xcomparator.sap) v(xdut.xcomparator.san)

.control
tran 200p 770n
let half = supply/2
let vtop = v(xdut.top_p) - v(xdut.top_n)
let vpre = v(xdut.xcomparator.p2p) - v(xdut.xcomparator.p2n)
let split = abs(v(xdut.xcomparator.sap) - v(xdut.xcomparator.san))

* For every trial, timed from its rising clock edge: the DAC settles when the top-plate
* difference stays within 0.3 mV of its value just before the next rising edge, and the
* second preamplifier is right once its output keeps the sign of that settled difference.
* Trials that end within 0.3 mV of zero are left out of the preamplifier figure. The latch
* decides when its outputs are vdd/2 apart, timed from the falling edge.
let dac_coarse = 0
let dac_fine = 0
let preamp_worst = 0
let latch_worst = 0
foreach frame 1 2
  let falls = $frame + 1
  meas tran tsample$frame when v(xdut.sample)=$&half fall=$&falls
  let before = tsample$frame - 2n
  meas tran tfirst$frame when v(clk)=$&half rise=1 td=$&before
  let trial = 0
  while trial < 10
    let rise = tfirst$frame + trial*tclk_c
    let fall = rise + duty_c*tclk_c
    let next = rise + tclk_c - 0.3n
    meas tran top_final find vtop at=$&next

    let high = (time ge rise)*(time le fall)
    let over = high*(abs(vtop - top_final) gt 0.3m)
    let settle = vecmax(over*(time - rise))
    if trial lt 5
      let dac_coarse = max(dac_coarse, settle)
    else
      let dac_fine = max(dac_fine, settle)
    end
    if abs(top_final) gt 0.3m
      let wrong = high*((vpre*top_final) lt 0)
      let preamp_worst = max(preamp_worst, vecmax(wrong*(time - rise)))
    end

    let low = (time ge fall)*(time le next)
    let apart = low*(split gt half)
    let decided = vecmin(apart*(time - fall) + (1 - apart)*1)
    let latch_worst = max(latch_worst, decided)
    let trial = trial + 1
  end
end

let high_ns = 1e9*duty_c*tclk_c
let dac_coarse_ns = 1e9*dac_coarse
let dac_fine_ns = 1e9*dac_fine
let preamp_right_ns = 1e9*preamp_worst
let latch_ns = 1e9*latch_worst
let margin_ns = high_ns - preamp_right_ns
print high_ns dac_coarse_ns dac_fine_ns preamp_right_ns latch_ns margin_ns
.endc
.end
