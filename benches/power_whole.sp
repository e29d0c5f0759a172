* power_whole: two frames of hingeref_sar with the logic as kit cells, all on transistors

* Run by "tclsh benches/power.tcl whole", which includes the frames' codes, for the
* comparison of the power bench's two runs with one whole run (doc/notes/power-bench.md)

.include spice/comparator.spice
.include spice/reference.spice
.include build/flow/sar_logic.spice
.include spice/hingeref_sar.spice

.option method=gear reltol=1e-4

* High phase of the clock, as a share of its period
.param duty=0.5
.include benches/converter_harness.inc

* The routed logic starts at the end of its start-up hold, with rst_n high from time zero.
* The .ic lines set every flop's storage node (flow/start_state.tcl), so the bench does not
* run the 12 hold frames on kit cells.
.param reset_released=1
.include build/flow/sar_logic_start.ic

* Input at the middle of each frame's code: frame 0 warms up, frames 1 and 2 are averaged
.param vd0={(frame_code0+0.5)*lsb-0.8}
.param vd1={(frame_code1+0.5)*lsb-0.8}
.param vd2={(frame_code2+0.5)*lsb-0.8}
.param tc1={tsample0+1*tframe-160n}
.param tc2={tsample0+2*tframe-160n}

* Whole frames start at cycle 15
.param tstart={tsample0-6*tclk+tframe}
.param tstop={tstart+2*tframe}
.csparam window_start={tstart}
.csparam window_stop={tstop}

* Input, 50 Ohm a side with 2 ns steps
vinp_src vinp_src 0 pwl(0 {vcmi+vd0/2}
+ {tc1} {vcmi+vd0/2} {tc1+tstep} {vcmi+vd1/2}
+ {tc2} {vcmi+vd1/2} {tc2+tstep} {vcmi+vd2/2})
vinn_src vinn_src 0 pwl(0 {vcmi-vd0/2}
+ {tc1} {vcmi-vd0/2} {tc1+tstep} {vcmi-vd1/2}
+ {tc2} {vcmi-vd1/2} {tc2+tstep} {vcmi-vd2/2})

.save v(vdd_src) v(vrefp_src) v(vrefn_src) i(vsupply) i(vrefp_src) i(vrefn_src)
+ v(xdut.sample) v(valid) v(vinp) v(vinn)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* 200 ps print step, as in the ramp bench (doc/notes/transient-step.md)
tran 200p 760n

* Average power drawn from the supply and from the bench reference
let supply_power = -v(vdd_src) * i(vsupply)
let reference_power = -v(vrefp_src) * i(vrefp_src) - v(vrefn_src) * i(vrefn_src)
meas tran supply_avg avg supply_power from=$&window_start to=$&window_stop
meas tran reference_avg avg reference_power from=$&window_start to=$&window_stop
let supply_mw = 1000 * supply_avg
let reference_mw = 1000 * reference_avg
let total_mw = supply_mw + reference_mw
echo "supply_mw = $&supply_mw"
echo "reference_mw = $&reference_mw"
echo "total_mw = $&total_mw"

* Codes of the three frames, read as in benches/power.sp
let half = supply/2
foreach frame 0 1 2
  let falls = $frame + 1
  meas tran tsample$frame when v(xdut.sample)=$&half fall=$&falls
  let tread = tsample$frame + 10*15.625e-9 + 7.8e-9
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level$frame$bit find v(code$bit) at=$&tread
    let level = level$frame$bit
    let code = code + (level gt half) * 2^$bit
  end
  echo "code_$frame = $&code"
end
.endc
.end
