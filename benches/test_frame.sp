* test_frame: ratio frames A and B of the test mode, whole converter on transistors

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

.param duty=0.5
.include benches/converter_harness.inc

* Test mode is high from the start, so frame 0 converts, frame 1 is type A and frame 2 type B
.param test_level=1

* The logic's outputs are all low in the operating point, so at time zero the top switches,
* the fine gates and the bootstrapped switches close at once and pull the reference about
* 50 mV off. Reset is held for 1 us, until the ladders are back within 0.4 mV, so that the
* test frames see a settled reference as they would on a tester. Like test_level, this
* replaces the harness's value because it comes after the include.
.param trst=1u
.csparam tclk_c={tclk}
.csparam duty_c={duty}

* A steady input well off mid-scale. The bootstrapped switches stay off in the test frames,
* so it must not reach the arrays there.
.param vd0=0.25
vinp_src vinp_src 0 {vcmi+vd0/2}
vinn_src vinn_src 0 {vcmi-vd0/2}

.save v(xdut.sample) v(xdut.top_p) v(xdut.top_n) v(vrefp) v(vrefn) v(xdut.vfp) v(xdut.vfn)
+ v(test_bit) v(test_phase)

.control
tran 200p 1750n

let half = supply/2
let full_span = v(vrefp) - v(vrefn)
let fine_span = v(xdut.vfp) - v(xdut.vfn)
let split = v(xdut.top_n) - v(xdut.top_p)
echo "* frame phase_before phase_after bit4 bit3 bit2 bit1 bit0 move_uv null_step_uv full_span_uv fine_span_uv vrefp_drift_uv vrefn_drift_uv vfp_drift_uv vfn_drift_uv" > test_frames.txt

* Cycle c of a frame starts (c - 5) clock periods after the top switch opens. The P side
* steps at the start of cycle 6 and the null search runs in cycles 8 to 12, so its first
* N step lands at the start of cycle 9 and test_bit carries the decisions in cycles 9 to 13.
* Differences are formed here because echo keeps only six digits.
foreach frame 1 2
  let falls = $frame + 1
  meas tran tsample$frame when v(xdut.sample)=$&half fall=$&falls
  let t5 = tsample$frame

  * Settled P top plate before the step (late in cycle 5) and after it (late in cycle 7),
  * and how far each reference line drifted in between
  let tbefore = t5 + tclk_c - 0.5n
  let tafter = t5 + 3*tclk_c - 0.5n
  meas tran top_p_before$frame find v(xdut.top_p) at=$&tbefore
  meas tran top_p_after$frame find v(xdut.top_p) at=$&tafter
  meas tran vrefp_before$frame find v(vrefp) at=$&tbefore
  meas tran vrefp_after$frame find v(vrefp) at=$&tafter
  meas tran vrefn_before$frame find v(vrefn) at=$&tbefore
  meas tran vrefn_after$frame find v(vrefn) at=$&tafter
  meas tran vfp_before$frame find v(xdut.vfp) at=$&tbefore
  meas tran vfp_after$frame find v(xdut.vfp) at=$&tafter
  meas tran vfn_before$frame find v(xdut.vfn) at=$&tbefore
  meas tran vfn_after$frame find v(xdut.vfn) at=$&tafter
  meas tran full_span$frame find full_span at=$&tafter
  meas tran fine_span$frame find fine_span at=$&tafter

  * First N step of the search (8 fine units either way), taken against the P plate so that
  * common drift of the lines cancels, and read just before the latch fires
  let tnull = t5 + 4*tclk_c + duty_c*tclk_c - 0.3n
  meas tran split_before$frame find split at=$&tafter
  meas tran split_after$frame find split at=$&tnull

  * Tester side: test_phase in the middle of cycle 8 and of cycle 9, test_bit in cycles 9 to 13
  let tphase = t5 + 3.5*tclk_c
  meas tran phase_level_before$frame find v(test_phase) at=$&tphase
  let tphase = t5 + 4.5*tclk_c
  meas tran phase_level_after$frame find v(test_phase) at=$&tphase
  foreach cycle 9 10 11 12 13
    let tbit = t5 + ($cycle - 4.5)*tclk_c
    meas tran bit_level$frame$cycle find v(test_bit) at=$&tbit
    let bit$cycle = bit_level$frame$cycle gt half
  end
  let phase_before = phase_level_before$frame gt half
  let phase_after = phase_level_after$frame gt half

  let move_uv = 1e6*(top_p_after$frame - top_p_before$frame)
  let null_step_uv = 1e6*(split_after$frame - split_before$frame)
  let full_span_uv = 1e6*full_span$frame
  let fine_span_uv = 1e6*fine_span$frame
  let vrefp_drift_uv = 1e6*(vrefp_after$frame - vrefp_before$frame)
  let vrefn_drift_uv = 1e6*(vrefn_after$frame - vrefn_before$frame)
  let vfp_drift_uv = 1e6*(vfp_after$frame - vfp_before$frame)
  let vfn_drift_uv = 1e6*(vfn_after$frame - vfn_before$frame)
  echo "$frame $&phase_before $&phase_after $&bit9 $&bit10 $&bit11 $&bit12 $&bit13 $&move_uv $&null_step_uv $&full_span_uv $&fine_span_uv $&vrefp_drift_uv $&vrefn_drift_uv $&vfp_drift_uv $&vfn_drift_uv" >> test_frames.txt
end

* On-chip levels in frame 1, after the step
let vrefp_v = vrefp_after1
let vrefn_v = vrefn_after1
let vfp_v = vfp_after1
let vfn_v = vfn_after1
print vrefp_v vrefn_v vfp_v vfn_v
.endc
.end
