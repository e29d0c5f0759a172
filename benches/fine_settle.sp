* fine_settle: differential top-plate error that the fine reference leaves at the fine latch instants, fine arrays resting on vfm through the coarse trials

.include spice/reference.spice

.option method=gear reltol=1e-4

* Two frames with the conversion's timing. Each releases the top plates (cycle 5), runs five
* coarse trials with the fine arrays on vfm, then five fine trials with the terminations
* shared, and tracks again. Frame 1 clears every bit at the next trial, frame 2 keeps every bit.
* Clearing is the worst path for the scaled reference: at each fine trial the group just cleared
* and the group under trial arrive on vfp (24, 12, 6 and 3 units over both sides), and the P
* fine code f then weighs a span error by f - 16, the largest the trial can give.
.param tclk=15.625n
.param tedge=100p
.param ts1=20n
.param ts2={ts1+16*tclk}
.param tend={ts2+10*tclk+300n}
.csparam settled={tend-1n}
.csparam run_end={tend}
.csparam before={ts1-1n}
.csparam frame1={ts1}
.csparam frame2={ts2}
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

* Logic through kit buffers: sample low for the ten trials of each frame, fine_en and share
* high for the last five
vsample_src sample_src 0 pwl(0 {vdd} {ts1} {vdd} {ts1+tedge} 0 {ts1+10*tclk} 0 {ts1+10*tclk+tedge} {vdd}
+ {ts2} {vdd} {ts2+tedge} 0 {ts2+10*tclk} 0 {ts2+10*tclk+tedge} {vdd})
ven_src en_src 0 pwl(0 0 {ts1+5*tclk} 0 {ts1+5*tclk+tedge} {vdd} {ts1+10*tclk} {vdd} {ts1+10*tclk+tedge} 0
+ {ts2+5*tclk} 0 {ts2+5*tclk+tedge} {vdd} {ts2+10*tclk} {vdd} {ts2+10*tclk+tedge} 0)
xbuf_sample sample sample_src vdd 0 sg13g2_buf_4
xbuf_en fine_en en_src vdd 0 sg13g2_buf_4
xbuf_share share en_src vdd 0 sg13g2_buf_1

* DAC lines, N the complement of P
vc16_src c16_src 0 pwl(0 0 {ts1} 0 {ts1+tedge} {vdd} {ts1+1*tclk} {vdd} {ts1+1*tclk+tedge} 0
+ {ts2} 0 {ts2+tedge} {vdd} {ts2+10*tclk} {vdd} {ts2+10*tclk+tedge} 0)
vc16n_src c16n_src 0 pwl(0 {vdd} {ts1} {vdd} {ts1+tedge} 0 {ts1+1*tclk} 0 {ts1+1*tclk+tedge}
+ {vdd} {ts2} {vdd} {ts2+tedge} 0 {ts2+10*tclk} 0 {ts2+10*tclk+tedge} {vdd})
vc8_src c8_src 0 pwl(0 0 {ts1+1*tclk} 0 {ts1+1*tclk+tedge} {vdd} {ts1+2*tclk} {vdd}
+ {ts1+2*tclk+tedge} 0 {ts2+1*tclk} 0 {ts2+1*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vc8n_src c8n_src 0 pwl(0 {vdd} {ts1+1*tclk} {vdd} {ts1+1*tclk+tedge} 0 {ts1+2*tclk} 0
+ {ts1+2*tclk+tedge} {vdd} {ts2+1*tclk} {vdd} {ts2+1*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})
vc4_src c4_src 0 pwl(0 0 {ts1+2*tclk} 0 {ts1+2*tclk+tedge} {vdd} {ts1+3*tclk} {vdd}
+ {ts1+3*tclk+tedge} 0 {ts2+2*tclk} 0 {ts2+2*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vc4n_src c4n_src 0 pwl(0 {vdd} {ts1+2*tclk} {vdd} {ts1+2*tclk+tedge} 0 {ts1+3*tclk} 0
+ {ts1+3*tclk+tedge} {vdd} {ts2+2*tclk} {vdd} {ts2+2*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})
vc2_src c2_src 0 pwl(0 0 {ts1+3*tclk} 0 {ts1+3*tclk+tedge} {vdd} {ts1+4*tclk} {vdd}
+ {ts1+4*tclk+tedge} 0 {ts2+3*tclk} 0 {ts2+3*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vc2n_src c2n_src 0 pwl(0 {vdd} {ts1+3*tclk} {vdd} {ts1+3*tclk+tedge} 0 {ts1+4*tclk} 0
+ {ts1+4*tclk+tedge} {vdd} {ts2+3*tclk} {vdd} {ts2+3*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})
vc1_src c1_src 0 pwl(0 0 {ts1+4*tclk} 0 {ts1+4*tclk+tedge} {vdd} {ts1+5*tclk} {vdd}
+ {ts1+5*tclk+tedge} 0 {ts2+4*tclk} 0 {ts2+4*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vc1n_src c1n_src 0 pwl(0 {vdd} {ts1+4*tclk} {vdd} {ts1+4*tclk+tedge} 0 {ts1+5*tclk} 0
+ {ts1+5*tclk+tedge} {vdd} {ts2+4*tclk} {vdd} {ts2+4*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})
vf16_src f16_src 0 pwl(0 0 {ts1+5*tclk} 0 {ts1+5*tclk+tedge} {vdd} {ts1+6*tclk} {vdd}
+ {ts1+6*tclk+tedge} 0 {ts2+5*tclk} 0 {ts2+5*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vf16n_src f16n_src 0 pwl(0 {vdd} {ts1+5*tclk} {vdd} {ts1+5*tclk+tedge} 0 {ts1+6*tclk} 0
+ {ts1+6*tclk+tedge} {vdd} {ts2+5*tclk} {vdd} {ts2+5*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})
vf8_src f8_src 0 pwl(0 0 {ts1+6*tclk} 0 {ts1+6*tclk+tedge} {vdd} {ts1+7*tclk} {vdd}
+ {ts1+7*tclk+tedge} 0 {ts2+6*tclk} 0 {ts2+6*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vf8n_src f8n_src 0 pwl(0 {vdd} {ts1+6*tclk} {vdd} {ts1+6*tclk+tedge} 0 {ts1+7*tclk} 0
+ {ts1+7*tclk+tedge} {vdd} {ts2+6*tclk} {vdd} {ts2+6*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})
vf4_src f4_src 0 pwl(0 0 {ts1+7*tclk} 0 {ts1+7*tclk+tedge} {vdd} {ts1+8*tclk} {vdd}
+ {ts1+8*tclk+tedge} 0 {ts2+7*tclk} 0 {ts2+7*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vf4n_src f4n_src 0 pwl(0 {vdd} {ts1+7*tclk} {vdd} {ts1+7*tclk+tedge} 0 {ts1+8*tclk} 0
+ {ts1+8*tclk+tedge} {vdd} {ts2+7*tclk} {vdd} {ts2+7*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})
vf2_src f2_src 0 pwl(0 0 {ts1+8*tclk} 0 {ts1+8*tclk+tedge} {vdd} {ts1+9*tclk} {vdd}
+ {ts1+9*tclk+tedge} 0 {ts2+8*tclk} 0 {ts2+8*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vf2n_src f2n_src 0 pwl(0 {vdd} {ts1+8*tclk} {vdd} {ts1+8*tclk+tedge} 0 {ts1+9*tclk} 0
+ {ts1+9*tclk+tedge} {vdd} {ts2+8*tclk} {vdd} {ts2+8*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})
vf1_src f1_src 0 pwl(0 0 {ts1+9*tclk} 0 {ts1+9*tclk+tedge} {vdd} {ts1+10*tclk} {vdd}
+ {ts1+10*tclk+tedge} 0 {ts2+9*tclk} 0 {ts2+9*tclk+tedge} {vdd} {ts2+10*tclk} {vdd}
+ {ts2+10*tclk+tedge} 0)
vf1n_src f1n_src 0 pwl(0 {vdd} {ts1+9*tclk} {vdd} {ts1+9*tclk+tedge} 0 {ts1+10*tclk} 0
+ {ts1+10*tclk+tedge} {vdd} {ts2+9*tclk} {vdd} {ts2+9*tclk+tedge} 0 {ts2+10*tclk} 0
+ {ts2+10*tclk+tedge} {vdd})

xbuf_c16p c16p c16_src vdd 0 sg13g2_buf_1
xbuf_c8p c8p c8_src vdd 0 sg13g2_buf_1
xbuf_c4p c4p c4_src vdd 0 sg13g2_buf_1
xbuf_c2p c2p c2_src vdd 0 sg13g2_buf_1
xbuf_c1p c1p c1_src vdd 0 sg13g2_buf_1
xbuf_f16p f16p f16_src vdd 0 sg13g2_buf_1
xbuf_f8p f8p f8_src vdd 0 sg13g2_buf_1
xbuf_f4p f4p f4_src vdd 0 sg13g2_buf_1
xbuf_f2p f2p f2_src vdd 0 sg13g2_buf_1
xbuf_f1p f1p f1_src vdd 0 sg13g2_buf_1
xbuf_c16n c16n c16n_src vdd 0 sg13g2_buf_1
xbuf_c8n c8n c8n_src vdd 0 sg13g2_buf_1
xbuf_c4n c4n c4n_src vdd 0 sg13g2_buf_1
xbuf_c2n c2n c2n_src vdd 0 sg13g2_buf_1
xbuf_c1n c1n c1n_src vdd 0 sg13g2_buf_1
xbuf_f16n f16n f16n_src vdd 0 sg13g2_buf_1
xbuf_f8n f8n f8n_src vdd 0 sg13g2_buf_1
xbuf_f4n f4n f4n_src vdd 0 sg13g2_buf_1
xbuf_f2n f2n f2n_src vdd 0 sg13g2_buf_1
xbuf_f1n f1n f1n_src vdd 0 sg13g2_buf_1

* Static terminations, one buffer a side for each level. The coarse drivers stay on, so the top
* plates are reset against a driven array, as in a test-mode frame.
xbuf_hin hin vdd vdd 0 sg13g2_buf_1
xbuf_lop lop 0 vdd 0 sg13g2_buf_1

* P side
xtop_p vdd 0 sample top_p vcm top_switch
xdac_p top_p cp16 cp8 cp4 cp2 cp1 cpt fp16 fp8 fp4 fp2 fp1 fpt 0 cdac
xcoarse_p vdd 0 vrefp vrefn lop c16p c8p c4p c2p c1p lop hold cp16 cp8 cp4 cp2 cp1 cpt coarse_driver
xfine_p vdd 0 vfp vfn vfm f16p f8p f4p f2p f1p lop fine_en fp16 fp8 fp4 fp2 fp1 fpt fine_driver

* N side
xtop_n vdd 0 sample top_n vcm top_switch
xdac_n top_n cn16 cn8 cn4 cn2 cn1 cnt fn16 fn8 fn4 fn2 fn1 fnt 0 cdac
xcoarse_n vdd 0 vrefp vrefn lop c16n c8n c4n c2n c1n hin hold cn16 cn8 cn4 cn2 cn1 cnt coarse_driver
xfine_n vdd 0 vfp vfn vfm f16n f8n f4n f2n f1n hin fine_en fn16 fn8 fn4 fn2 fn1 fnt fine_driver

xterm vdd 0 share cpt cnt hold term_switch

* Estimate: comparator input and top-plate wiring
ctop_p top_p 0 150f
ctop_n top_n 0 150f

.save v(vfp) v(vfn) v(vfm)

.control
* 50 ps print step, converged within 0.25% of 20 ps (doc/notes/transient-step.md)
tran 50p $&run_end

let span = v(vfp) - v(vfn)
let middle = (v(vfp) + v(vfn))/2 - v(vfm)
meas tran span_before find span at=$&before
meas tran span_final find span at=$&settled

* Relative span error at the latch instant (half a cycle into the trial) of each fine trial,
* and that trial's largest weight |f - 16| on it, in LSB at the input
let weight6 = 0
let weight7 = 8
let weight8 = 12
let weight9 = 14
let weight10 = 15
let residue_lsb = 0
let span_residue_lsb = 0
foreach frame 1 2
  foreach trial 6 7 8 9 10
    let latch = frame$frame + ($trial - 1 + 0.5)*cycle
    meas tran span$frame$trial find span at=$&latch
    let error$frame$trial = span$frame$trial / span_final - 1
    let residue_lsb = max(residue_lsb, weight$trial * abs(error$frame$trial))
    let span_residue_lsb = max(span_residue_lsb, 16 * abs(error$frame$trial))
  end
  let start = frame$frame
  let fine_start = start + 5*cycle
  let fine_end = start + 10*cycle
  meas tran kick_low$frame min span from=$&fine_start to=$&fine_end
  meas tran kick_high$frame max span from=$&fine_start to=$&fine_end
  meas tran middle_high$frame max middle from=$&start to=$&fine_start
  meas tran middle_low$frame min middle from=$&start to=$&fine_start
end

* Frame 1, the clearing path, is the worst and gives the errors that the model applies
let span_error_6 = error16
let span_error_7 = error17
let span_error_8 = error18
let span_error_9 = error19
let span_error_10 = error110
let kick_mv = max(max(kick_high1, kick_high2) - span_final, span_final - min(kick_low1, kick_low2)) / 1m
let drift_lsb = 16 * abs(span_before - span_final) / span_final
let vfm_swing_mv = max(max(middle_high1, middle_high2), -min(middle_low1, middle_low2)) / 1m

echo "span_error_6 = $&span_error_6"
echo "span_error_7 = $&span_error_7"
echo "span_error_8 = $&span_error_8"
echo "span_error_9 = $&span_error_9"
echo "span_error_10 = $&span_error_10"
echo "keep_error_7 = $&error27"
echo "keep_error_10 = $&error210"
echo "kick_mv = $&kick_mv"
echo "vfm_swing_mv = $&vfm_swing_mv"
echo "drift_lsb = $&drift_lsb"
echo "span_residue_lsb = $&span_residue_lsb"
echo "residue_lsb = $&residue_lsb"
.endc
.end
