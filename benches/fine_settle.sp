* fine_settle: fine-reference residue at the latch instants of coarse steps with the fine arrays floating, and of their reconnection

.include spice/reference.spice

.option method=gear reltol=1e-4

* Two frames. Each floats the fine arrays one cycle before the top plates are released, makes
* a coarse step of group 16 and a second one that leaves the top plates one coarse unit off
* their sampled level, then reconnects the fine arrays with fine group 16 set, as in the first
* fine trial. The first frame leaves top_p one unit above vcm at the reconnection, the second
* one unit below it, so both signs of the reconnection kick against the trial step are seen.
.param tclk=15.625n
.param tedge=100p
.param tfloat1=20n
.param tfloat2={tfloat1+11*tclk}
.param tlast={tfloat2+4*tclk}
.param tend={tlast+300n}
.csparam before={tfloat1-1n}
.csparam settled={tend}
.csparam frame1={tfloat1}
.csparam frame2={tfloat2}
.csparam cycle={tclk}

* Supply and bench reference, each through its source impedance
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vrefp_src vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn_src vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10

xbias vdd 0 vbn vbp bias
xreference vdd 0 vrefp vrefn vbn vbp vcm vfp vfn vfm reference

* Frame edges: float, release (cycle 5), step, second step, reconnect, back to tracking
.param tr1={tfloat1+tclk}
.param tb1={tfloat1+2*tclk}
.param tc1={tfloat1+3*tclk}
.param td1={tfloat1+4*tclk}
.param tt1={tfloat1+7*tclk}
.param tr2={tfloat2+tclk}
.param tb2={tfloat2+2*tclk}
.param tc2={tfloat2+3*tclk}
.param td2={tfloat2+4*tclk}

* Logic through kit buffers
vsample_src sample_src 0 pwl(0 {vdd} {tr1} {vdd} {tr1+tedge} 0 {tt1} 0 {tt1+tedge} {vdd}
+ {tr2} {vdd} {tr2+tedge} 0)
ven_src en_src 0 pwl(0 {vdd} {tfloat1} {vdd} {tfloat1+tedge} 0 {td1} 0 {td1+tedge} {vdd}
+ {tfloat2} {vdd} {tfloat2+tedge} 0 {td2} 0 {td2+tedge} {vdd})
xbuf_sample sample sample_src vdd 0 sg13g2_buf_4
xbuf_en fine_en en_src vdd 0 sg13g2_buf_4

* Coarse group 16 up at the step and down at the second step. Group 1 goes up at the second
* step of frame 1 and down at that of frame 2. Fine group 16 is set at each reconnection and
* cleared when tracking starts again.
vc16_src c16_src 0 pwl(0 0 {tb1} 0 {tb1+tedge} {vdd} {tc1} {vdd} {tc1+tedge} 0
+ {tb2} 0 {tb2+tedge} {vdd} {tc2} {vdd} {tc2+tedge} 0)
vc1_src c1_src 0 pwl(0 0 {tc1} 0 {tc1+tedge} {vdd} {tc2} {vdd} {tc2+tedge} 0)
vf16_src f16_src 0 pwl(0 0 {td1} 0 {td1+tedge} {vdd} {tt1} {vdd} {tt1+tedge} 0
+ {td2} 0 {td2+tedge} {vdd})
vc16n_src c16n_src 0 pwl(0 {vdd} {tb1} {vdd} {tb1+tedge} 0 {tc1} 0 {tc1+tedge} {vdd}
+ {tb2} {vdd} {tb2+tedge} 0 {tc2} 0 {tc2+tedge} {vdd})
vc1n_src c1n_src 0 pwl(0 {vdd} {tc1} {vdd} {tc1+tedge} 0 {tc2} 0 {tc2+tedge} {vdd})
vf16n_src f16n_src 0 pwl(0 {vdd} {td1} {vdd} {td1+tedge} 0 {tt1} 0 {tt1+tedge} {vdd}
+ {td2} {vdd} {td2+tedge} 0)
xbuf_c16p c16p c16_src vdd 0 sg13g2_buf_1
xbuf_c1p c1p c1_src vdd 0 sg13g2_buf_1
xbuf_f16p f16p f16_src vdd 0 sg13g2_buf_1
xbuf_c16n c16n c16n_src vdd 0 sg13g2_buf_1
xbuf_c1n c1n c1n_src vdd 0 sg13g2_buf_1
xbuf_f16n f16n f16n_src vdd 0 sg13g2_buf_1

* Static bits, one buffer a side for each level. The coarse drivers stay on, so the top
* plates are reset against a driven array, as in a test-mode frame.
xbuf_hip hip vdd vdd 0 sg13g2_buf_1
xbuf_lop lop 0 vdd 0 sg13g2_buf_1
xbuf_hin hin vdd vdd 0 sg13g2_buf_1
xbuf_lon lon 0 vdd 0 sg13g2_buf_1

* P side
xtop_p vdd 0 sample top_p vcm top_switch
xdac_p top_p cp16 cp8 cp4 cp2 cp1 cpt fp16 fp8 fp4 fp2 fp1 fpt 0 cdac
xcoarse_p vdd 0 vrefp vrefn lop c16p lop lop lop c1p lop cp16 cp8 cp4 cp2 cp1 cpt coarse_driver
xfine_p vdd 0 vfp vfn f16p lop lop lop lop lop fine_en fp16 fp8 fp4 fp2 fp1 fpt fine_driver

* N side
xtop_n vdd 0 sample top_n vcm top_switch
xdac_n top_n cn16 cn8 cn4 cn2 cn1 cnt fn16 fn8 fn4 fn2 fn1 fnt 0 cdac
xcoarse_n vdd 0 vrefp vrefn lop c16n hin hin hin c1n hin cn16 cn8 cn4 cn2 cn1 cnt coarse_driver
xfine_n vdd 0 vfp vfn f16n hin hin hin hin hin fine_en fn16 fn8 fn4 fn2 fn1 fnt fine_driver

* Estimate: comparator input and top-plate wiring
ctop_p top_p 0 150f
ctop_n top_n 0 150f

.save v(vfp) v(vfn) v(top_p) v(top_n) v(vcm)

.control
tran 20p $&settled

let span = v(vfp) - v(vfn)
let top = v(top_p) - v(top_n)
meas tran span_before find span at=$&before
meas tran span_final find span at=$&settled

* Residue 7.8 ns after each step, referred to the input as 16 times the span error over the span
foreach frame 1 2
  let start = frame$frame
  let step = start + 2*cycle
  let back = step + cycle
  let reconnect = back + cycle
  meas tran span_step$frame find span at=step+7.8n
  meas tran span_back$frame find span at=back+7.8n
  meas tran span_reconnect$frame find span at=reconnect+7.8n
  meas tran top_release$frame find top at=step-200p
  meas tran top_step$frame find top at=back-200p
  meas tran topp_back$frame find v(top_p) at=reconnect-200p
  meas tran topp_float$frame find v(top_p) at=start-200p
  meas tran kick_low$frame min span from=reconnect to=reconnect+7.8n
  meas tran kick_high$frame max span from=reconnect to=reconnect+7.8n
end

let step_above_lsb = 16 * abs(span_step1 - span_final) / span_final
let back_above_lsb = 16 * abs(span_back1 - span_final) / span_final
let reconnect_above_lsb = 16 * abs(span_reconnect1 - span_final) / span_final
let step_below_lsb = 16 * abs(span_step2 - span_final) / span_final
let back_below_lsb = 16 * abs(span_back2 - span_final) / span_final
let reconnect_below_lsb = 16 * abs(span_reconnect2 - span_final) / span_final
let residue_lsb = max(max(step_above_lsb, back_above_lsb), max(step_below_lsb, back_below_lsb))
let residue_lsb = max(residue_lsb, max(reconnect_above_lsb, reconnect_below_lsb))

* Top-plate step of the coarse step, offset of top_p at each reconnection from its level when
* the arrays were floated, and the
* largest excursion of the span after it
let top_step_v = (top_step1 - top_release1) / 2
let offset_above_mv = (topp_back1 - topp_float1) / 1m
let offset_below_mv = (topp_back2 - topp_float2) / 1m
let kick_mv = max(max(kick_high1, kick_high2) - span_final, span_final - min(kick_low1, kick_low2)) / 1m
let drift_lsb = 16 * abs(span_before - span_final) / span_final

echo "top_step_v = $&top_step_v"
echo "offset_above_mv = $&offset_above_mv"
echo "offset_below_mv = $&offset_below_mv"
echo "kick_mv = $&kick_mv"
echo "drift_lsb = $&drift_lsb"
echo "step_above_lsb = $&step_above_lsb"
echo "back_above_lsb = $&back_above_lsb"
echo "reconnect_above_lsb = $&reconnect_above_lsb"
echo "step_below_lsb = $&step_below_lsb"
echo "back_below_lsb = $&back_below_lsb"
echo "reconnect_below_lsb = $&reconnect_below_lsb"
echo "residue_lsb = $&residue_lsb"
.endc
.end
