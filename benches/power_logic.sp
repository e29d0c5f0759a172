* power_logic: the routed sar_logic on kit cells alone, on the decisions of the power frames

* Run by benches/power.tcl beside benches/power.sp. Its include drives dec with the
* decisions that the frames' codes give, loads every analog line with the SDC's estimate,
* and sets the flops in the last trial of frame 0, time_shift (15 clock periods) into the
* converter run's time, so that the first clock edge here starts the converter's window.

.include build/flow/sar_logic.spice

* The routed logic sits in xdut as it does in the converter, where the .ic lines find it
.subckt power_logic vdd vss clk rst_n test_mode dec sample track comp_en
+ coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_en share
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid test_bit test_phase
xlogic vdd vss clk rst_n test_mode dec sample track comp_en
+ coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_en share
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid test_bit test_phase sar_logic
.ends power_logic

xdut vdd vss clk rst_n test_mode dec sample track comp_en
+ coarse_p4 coarse_p3 coarse_p2 coarse_p1 coarse_p0
+ coarse_n4 coarse_n3 coarse_n2 coarse_n1 coarse_n0
+ fine_p5 fine_p4 fine_p3 fine_p2 fine_p1 fine_p0
+ fine_n5 fine_n4 fine_n3 fine_n2 fine_n1 fine_n0 fine_en share
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid test_bit test_phase
+ power_logic

* Clock, reset and supply of the converter benches, rst_n high from time zero
.param duty=0.5
.include benches/clock_supply.inc
.param reset_released=1

* The window of benches/power.sp, in this run's time
.param tstart={tsample0-6*tclk+tframe-time_shift}
.param tstop={tstart+2*tframe}
.csparam window_start={tstart}
.csparam window_stop={tstop}
.csparam shift={time_shift}
.csparam first_read={tedge+7.8n+15*tclk-time_shift}
.csparam run_end={760n-time_shift}

.save v(vdd_src) i(vsupply)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* 200 ps print step. Between clock edges the step may reach 1 ns: over this run's length
* that took 21% less time than 200 ps and gave the logic's power within 0.4%, while 2 ns
* stopped with a timestep too small (doc/notes/power-bench.md).
tran 200p $&run_end 0 1n

let logic_power = -v(vdd_src) * i(vsupply)
meas tran logic_avg avg logic_power from=$&window_start to=$&window_stop
let logic_mw = 1000 * logic_avg
echo "logic_mw = $&logic_mw"
let window_start_ns = 1e9 * (window_start + shift)
let window_stop_ns = 1e9 * (window_stop + shift)
echo "window_start_ns = $&window_start_ns"
echo "window_stop_ns = $&window_stop_ns"

* Codes of the three frames, read at the instants of benches/power.sp
let half = supply/2
foreach frame 0 1 2
  let tread = first_read + $frame * 16 * 15.625e-9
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
