* power: analog share of three frames of hingeref_sar, logic as RTL in d_cosim

* Run by benches/power.tcl, which includes the frames' codes (frame_code0 .. frame_code2)
* and runs the routed logic alone on the same frames beside this run (benches/power_logic.sp)

.include spice/comparator.spice
.include spice/reference.spice
.include spice/sar_logic_cosim.spice
.include spice/hingeref_sar.spice

* The logic starts at the end of its start-up hold (benches/sar_logic_started.sv), as the
* routed logic of the logic run does from its .ic lines
.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_logic_started.vvp"]

.option method=gear reltol=1e-4
* The bootstrap capacitors float while the switches track at reset, as in the ramp bench
.option rshunt=1e12

* High phase of the clock, as a share of its period
.param duty=0.5
.include benches/converter_harness.inc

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
+ i(v.xdut.xlogic.vbuffers) v(xdut.dec) v(xdut.sample)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* 200 ps print step, as in the ramp bench (doc/notes/transient-step.md)
tran 200p 760n

* Supply power with the logic's stand-in buffers, their own share, and the bench reference
let supply_power = -v(vdd_src) * i(vsupply)
let buffers_power = v(vdd_src) * i(v.xdut.xlogic.vbuffers)
let reference_power = -v(vrefp_src) * i(vrefp_src) - v(vrefn_src) * i(vrefn_src)
meas tran supply_avg avg supply_power from=$&window_start to=$&window_stop
meas tran buffers_avg avg buffers_power from=$&window_start to=$&window_stop
meas tran reference_avg avg reference_power from=$&window_start to=$&window_stop
let converter_mw = 1000 * supply_avg
let buffers_mw = 1000 * buffers_avg
let reference_mw = 1000 * reference_avg
echo "converter_mw = $&converter_mw"
echo "buffers_mw = $&buffers_mw"
echo "reference_mw = $&reference_mw"
let window_start_ns = 1e9 * window_start
let window_stop_ns = 1e9 * window_stop
echo "window_start_ns = $&window_start_ns"
echo "window_stop_ns = $&window_stop_ns"

* Codes of the three frames, read a little after each is latched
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

* Comparator decisions, at every time point, for the check against the logic run's drive
wrdata dec_trace.txt v(xdut.dec)
.endc
.end
