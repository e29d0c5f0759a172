hingeref-sar sampling: track, sample, the coarse trials and the first fine trials on both sides of the array

.include spice/reference.spice

.option method=gear reltol=1e-4

* Frame timing. A short first sample takes vinn at the top of the range, so the top plates
* reach their full-scale excursion. The scored frame then tracks for six cycles and samples
* at the rising edge of cycle 5.
.param tclk=15.625n
.param trise0=2n
.param tfall0=20n
.param trise=26n
.param tfall={trise+6*tclk}
.param tedge=100p
.param lsb={1.6/1024}

* Input: steps during tracking, then sits 0.75 LSB below the fifth trial level (code 672),
* so the coarse residue at the first fine trial is 31.25 LSB, the largest the fine array
* meets when it leaves vfm
.param vcmi=0.6
.param vd0=-0.8
.param vd1={671.25*lsb-0.8}
.param tstep=30n

* Supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
csupply vdd 0 200p

* Bench reference through 10 Ohm a line, then the IP's own bias and reference
vrefp_src rp_src 0 {vrefp}
vrefn_src rn_src 0 {vrefn}
rrefp rp_src vrefp 10
rrefn rn_src vrefn 10
xbias vdd 0 vbn vbp bias
xreference vdd 0 vrefp vrefn vbn vbp vcm vfp vfn vfm reference

* Differential input through 50 Ohm a line
vinp_src inp_src 0 pwl(0 {vcmi+vd0/2} {tstep} {vcmi+vd0/2} {tstep+1n} {vcmi+vd1/2})
vinn_src inn_src 0 pwl(0 {vcmi-vd0/2} {tstep} {vcmi-vd0/2} {tstep+1n} {vcmi-vd1/2})
rinp inp_src inp 50
rinn inn_src inn 50

* Logic through kit buffers
vsample_src sample_src 0 pwl(0 0 {trise0} 0 {trise0+tedge} {vdd} {tfall0} {vdd} {tfall0+tedge} 0
+ {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0 {tback} 0 {tback+tedge} {vdd})
xbuf_sample sample sample_src vdd 0 sg13g2_buf_4

.param ttrial2={tfall+tclk}
.param ttrial3={tfall+2*tclk}
.param ttrial4={tfall+3*tclk}
.param ttrial5={tfall+4*tclk}
.param ttrial6={tfall+5*tclk}
.param ttrial7={tfall+6*tclk}
.param tback={tfall+7*tclk}
.param tstop={tback+tclk}

* Fine arrays rest on vfm through tracking and the coarse trials and go to their lines at the
* first fine trial, where the coarse terminations are tied together (share). Both end with
* the next tracking phase, as at the end of a conversion.
ven_src en_src 0 pwl(0 0 {ttrial6} 0 {ttrial6+tedge} {vdd} {tback} {vdd} {tback+tedge} 0)
xbuf_en fine_en en_src vdd 0 sg13g2_buf_4
vshare_src share_src 0 pwl(0 0 {ttrial6} 0 {ttrial6+tedge} {vdd} {tback} {vdd} {tback+tedge} 0)
xbuf_share share share_src vdd 0 sg13g2_buf_1

* Trials of code 671: 768 and 704 and 672 are cleared, 640, 656 and 664 kept
vd8_src d8_src 0 pwl(0 0 {ttrial2} 0 {ttrial2+tedge} {vdd} {ttrial3} {vdd} {ttrial3+tedge} 0)
vd4_src d4_src 0 pwl(0 0 {ttrial3} 0 {ttrial3+tedge} {vdd})
vd2_src d2_src 0 pwl(0 0 {ttrial4} 0 {ttrial4+tedge} {vdd} {ttrial5} {vdd} {ttrial5+tedge} 0)
vd1_src d1_src 0 pwl(0 0 {ttrial5} 0 {ttrial5+tedge} {vdd} {ttrial6} {vdd} {ttrial6+tedge} 0)
vf16_src f16_src 0 pwl(0 0 {ttrial6} 0 {ttrial6+tedge} {vdd})
vf8_src f8_src 0 pwl(0 0 {ttrial7} 0 {ttrial7+tedge} {vdd})
vd8n_src d8n_src 0 pwl(0 {vdd} {ttrial2} {vdd} {ttrial2+tedge} 0 {ttrial3} 0 {ttrial3+tedge} {vdd})
vd4n_src d4n_src 0 pwl(0 {vdd} {ttrial3} {vdd} {ttrial3+tedge} 0)
vd2n_src d2n_src 0 pwl(0 {vdd} {ttrial4} {vdd} {ttrial4+tedge} 0 {ttrial5} 0 {ttrial5+tedge} {vdd})
vd1n_src d1n_src 0 pwl(0 {vdd} {ttrial5} {vdd} {ttrial5+tedge} 0 {ttrial6} 0 {ttrial6+tedge} {vdd})
vf16n_src f16n_src 0 pwl(0 {vdd} {ttrial6} {vdd} {ttrial6+tedge} 0)
vf8n_src f8n_src 0 pwl(0 {vdd} {ttrial7} {vdd} {ttrial7+tedge} 0)
xbuf_d8p d8p d8_src vdd 0 sg13g2_buf_1
xbuf_d4p d4p d4_src vdd 0 sg13g2_buf_1
xbuf_d2p d2p d2_src vdd 0 sg13g2_buf_1
xbuf_d1p d1p d1_src vdd 0 sg13g2_buf_1
xbuf_f16p f16p f16_src vdd 0 sg13g2_buf_1
xbuf_f8p f8p f8_src vdd 0 sg13g2_buf_1
xbuf_d8n d8n d8n_src vdd 0 sg13g2_buf_1
xbuf_d4n d4n d4n_src vdd 0 sg13g2_buf_1
xbuf_d2n d2n d2n_src vdd 0 sg13g2_buf_1
xbuf_d1n d1n d1n_src vdd 0 sg13g2_buf_1
xbuf_f16n f16n f16n_src vdd 0 sg13g2_buf_1
xbuf_f8n f8n f8n_src vdd 0 sg13g2_buf_1

* Static bits, one buffer a side for each level
xbuf_hip hip vdd vdd 0 sg13g2_buf_1
xbuf_lop lop 0 vdd 0 sg13g2_buf_1
xbuf_hin hin vdd vdd 0 sg13g2_buf_1
xbuf_lon lon 0 vdd 0 sg13g2_buf_1

* P side
xsample_p vdd 0 sample inp cp16 cp8 cp4 cp2 cp1 cpt bootstrap_switch
xtop_p vdd 0 sample top_p vcm top_switch
xdac_p top_p cp16 cp8 cp4 cp2 cp1 cpt fp16 fp8 fp4 fp2 fp1 fpt 0 cdac
xcoarse_p vdd 0 vrefp vrefn sample hip d8p d4p d2p d1p lop hold cp16 cp8 cp4 cp2 cp1 cpt coarse_driver
xfine_p vdd 0 vfp vfn vfm f16p f8p lop lop lop lop fine_en fp16 fp8 fp4 fp2 fp1 fpt fine_driver

* N side
xsample_n vdd 0 sample inn cn16 cn8 cn4 cn2 cn1 cnt bootstrap_switch
xtop_n vdd 0 sample top_n vcm top_switch
xdac_n top_n cn16 cn8 cn4 cn2 cn1 cnt fn16 fn8 fn4 fn2 fn1 fnt 0 cdac
xcoarse_n vdd 0 vrefp vrefn sample lon d8n d4n d2n d1n hin hold cn16 cn8 cn4 cn2 cn1 cnt coarse_driver
xfine_n vdd 0 vfp vfn vfm f16n f8n hin hin hin hin fine_en fn16 fn8 fn4 fn2 fn1 fnt fine_driver

* Termination switch between the sides
xterm vdd 0 share cpt cnt hold term_switch

* Estimate: comparator input and top-plate wiring
ctop_p top_p 0 150f
ctop_n top_n 0 150f

* The top plates float at the operating point, with sample low; 1 GOhm only gives them a path
rbleed_p top_p vcm 1g
rbleed_n top_n vcm 1g

.csparam run_end={tstop}
.csparam share_on={ttrial6}
.csparam share_off={tback}
.csparam excursion_start={tfall0}

.control
save v(vdd) v(vrefp) v(vrefn) v(vcm) v(vfp) v(vfn) v(vfm) v(sample) v(inp) v(inn) v(top_p) v(top_n)
+ v(cp8) v(cn8) v(fp16) v(fn16) v(cpt) v(cnt) v(hold) v(xterm.on) v(xterm.onb)
+ v(xcoarse_p.ngt) v(xcoarse_n.pgt) v(xfine_p.gm) v(xfine_p.gmb) v(xfine_p.nh16) v(xfine_p.ph16)
+ v(xtop_p.gate) v(xtop_n.gate)
+ v(xsample_p.gate) v(xsample_p.boot) v(xsample_p.bot) v(xsample_p.xg) v(xsample_p.mid)
+ v(xsample_n.gate) v(xsample_n.boot) v(xsample_n.bot) v(xsample_n.xg) v(xsample_n.mid)
+ v(xcoarse_p.pg16) v(xcoarse_p.ng8) v(xcoarse_n.pg8) v(xcoarse_n.ng16)
* 30 ps print step; every row within 0.4% of 10 ps (doc/notes/transient-step.md)
tran 30p $&run_end

let lsb = 1.6/1024
let tclk = 15.625n

* Switch edges. A PMOS counts as off at a gate overdrive of -0.4 V and an NMOS
* at +0.35 V, both against the node that they hold.
let sample_level = v(sample) - v(vdd)/2
let top_gate_p = v(xtop_p.gate) - v(vcm)
let top_gate_n = v(xtop_n.gate) - v(vcm)
let boot_gate_p = v(xsample_p.gate) - v(inp)
let boot_gate_n = v(xsample_n.gate) - v(inn)
let pdrive_p = v(vrefp) - v(xcoarse_p.pg16)
let ndrive_p = v(xcoarse_p.ng8) - v(vrefn)
let pdrive_n = v(vrefp) - v(xcoarse_n.pg8)
let ndrive_n = v(xcoarse_n.ng16) - v(vrefn)

* Falling edge of sample in the scored frame
meas tran t_sample_fall when sample_level=0 fall=last
meas tran t_top_off_p when top_gate_p=-0.4 rise=last
meas tran t_top_off_n when top_gate_n=-0.4 rise=last
meas tran t_boot_off_p when boot_gate_p=0.35 fall=last
meas tran t_boot_off_n when boot_gate_n=0.35 fall=last
meas tran t_pon_p when pdrive_p=0.4 rise=1 td=$&t_sample_fall
meas tran t_non_p when ndrive_p=0.4 rise=1 td=$&t_sample_fall
meas tran t_pon_n when pdrive_n=0.4 rise=1 td=$&t_sample_fall
meas tran t_non_n when ndrive_n=0.4 rise=1 td=$&t_sample_fall

* First rising edge of sample, break-before-make
meas tran t_boot_on_p when boot_gate_p=0.35 rise=1
meas tran t_boot_on_n when boot_gate_n=0.35 rise=1
meas tran t_boot_back_p when boot_gate_p=0.35 rise=1 td=$&share_off
meas tran t_boot_back_n when boot_gate_n=0.35 rise=1 td=$&share_off
meas tran t_poff_p when pdrive_p=0.4 fall=1
meas tran t_noff_p when ndrive_p=0.4 fall=1
meas tran t_poff_n when pdrive_n=0.4 fall=1
meas tran t_noff_n when ndrive_n=0.4 fall=1

let top_off = max(t_top_off_p, t_top_off_n)
let boot_off_first = min(t_boot_off_p, t_boot_off_n)
let boot_off_last = max(t_boot_off_p, t_boot_off_n)
let drive_on_first = min(min(t_pon_p, t_non_p), min(t_pon_n, t_non_n))
let boot_on_first = min(t_boot_on_p, t_boot_on_n)
let drive_off_last = max(max(t_poff_p, t_noff_p), max(t_poff_n, t_noff_n))

let boot_off_ps = (boot_off_last - t_sample_fall) / 1p
let boot_after_top_ps = (boot_off_first - top_off) / 1p
let drive_after_boot_ps = (drive_on_first - boot_off_last) / 1p
let boot_after_drive_ps = (boot_on_first - drive_off_last) / 1p

* Termination switch against the termination stages. At share the P stage (NMOS to vrefn) and
* the N stage (PMOS to vrefp) turn off before the switch conducts on either device; at the end
* the switch is off before hold lets the stages on again and before the input switches close.
let term_off_p = v(xcoarse_p.ngt) - v(vrefn)
let term_off_n = v(vrefp) - v(xcoarse_n.pgt)
let switch_n = v(xterm.on) - v(cpt)
let switch_p = v(cnt) - v(xterm.onb)
meas tran t_term_off_p when term_off_p=0.35 fall=1 td=$&share_on
meas tran t_term_off_n when term_off_n=0.4 fall=1 td=$&share_on
meas tran t_switch_on_n when switch_n=0.35 rise=1 td=$&share_on
meas tran t_switch_on_p when switch_p=0.4 rise=1 td=$&share_on
meas tran t_switch_off_n when switch_n=0.35 fall=1 td=$&share_off
meas tran t_switch_off_p when switch_p=0.4 fall=1 td=$&share_off
meas tran t_hold_fall when v(hold)=0.6 fall=1 td=$&share_off
let switch_after_term_ps = (min(t_switch_on_n, t_switch_on_p) - max(t_term_off_p, t_term_off_n)) / 1p
let switch_off_last = max(t_switch_off_n, t_switch_off_p)
let hold_after_switch_ps = (t_hold_fall - switch_off_last) / 1p
let boot_after_switch_ps = (min(t_boot_back_p, t_boot_back_n) - switch_off_last) / 1p

* Fine groups: the vfm gates (gm, gmb) against the line gates of group 16 on P (nh16, ph16),
* which carries the line high at the first fine trial
let vfm_n_on = v(xfine_p.gm) - v(vfm)
let vfm_p_on = v(vfm) - v(xfine_p.gmb)
let line_n_on = v(xfine_p.nh16) - v(vfp)
let line_p_on = v(vfp) - v(xfine_p.ph16)
meas tran t_vfm_off_n when vfm_n_on=0.35 fall=1 td=$&share_on
meas tran t_vfm_off_p when vfm_p_on=0.4 fall=1 td=$&share_on
meas tran t_line_on_n when line_n_on=0.35 rise=1 td=$&share_on
meas tran t_line_on_p when line_p_on=0.4 rise=1 td=$&share_on
meas tran t_line_off_n when line_n_on=0.35 fall=1 td=$&share_off
meas tran t_line_off_p when line_p_on=0.4 fall=1 td=$&share_off
meas tran t_vfm_on_n when vfm_n_on=0.35 rise=1 td=$&share_off
meas tran t_vfm_on_p when vfm_p_on=0.4 rise=1 td=$&share_off
let line_after_vfm_ps = (min(t_line_on_n, t_line_on_p) - max(t_vfm_off_n, t_vfm_off_p)) / 1p
let vfm_after_line_ps = (min(t_vfm_on_n, t_vfm_on_p) - max(t_line_off_n, t_line_off_p)) / 1p

* Sampled input, then the top plates at the seven latch instants and settled at the
* end of trials 5 and 6
let vtop = v(top_p) - v(top_n)
let vspan = v(vrefp) - v(vrefn)
let vfine = v(vfp) - v(vfn)
let vin = v(inp) - v(inn)
meas tran vin_sampled find vin at=t_top_off_p
let tl1 = t_sample_fall + 0.5*tclk
let tl2 = tl1 + tclk
let tl3 = tl2 + tclk
let tl4 = tl3 + tclk
let tl5 = tl4 + tclk
let tl6 = tl5 + tclk
let tl7 = tl6 + tclk
let te6 = t_sample_fall + 5*tclk
let te7 = te6 + tclk
let before6 = te6 - 200p
let before7 = te7 - 200p
let settled7 = te7 + tclk - 200p
meas tran vtop1 find vtop at=tl1
meas tran vtop2 find vtop at=tl2
meas tran vtop3 find vtop at=tl3
meas tran vtop4 find vtop at=tl4
meas tran vtop5 find vtop at=tl5
meas tran vtop6 find vtop at=tl6
meas tran vtop7 find vtop at=tl7
meas tran vtop_before6 find vtop at=before6
meas tran vtop_before7 find vtop at=before7
meas tran vtop_settled7 find vtop at=settled7
meas tran topp1 find v(top_p) at=tl1
meas tran topp2 find v(top_p) at=tl2
meas tran topn1 find v(top_n) at=tl1
meas tran topn2 find v(top_n) at=tl2
meas tran cp8_1 find v(cp8) at=tl1
meas tran cp8_2 find v(cp8) at=tl2
meas tran cn8_1 find v(cn8) at=tl1
meas tran cn8_2 find v(cn8) at=tl2
meas tran span1 find vspan at=tl1
meas tran span2 find vspan at=tl2
meas tran span3 find vspan at=tl3
meas tran span4 find vspan at=tl4
meas tran span5 find vspan at=tl5
meas tran span_settled find vspan at=before7
meas tran fine_span_settled find vfine at=before7

* Attenuation of the coarse trials from the group-8 step, and of the fine trials from the fine
* group-8 step of trial 7, both between settled levels, so they hold at every capacitor corner.
* With every fine group on vfm or a line the top plates carry the same capacitance in both.
let attenuation = 4 * ((topp2 - topp1) - (topn2 - topn1)) / ((cp8_2 - cp8_1) - (cn8_2 - cn8_1))
let fine_attenuation = 2 * (vtop_settled7 - vtop_before7) / fine_span_settled
let attenuation_ratio = fine_attenuation / attenuation
let attenuation_mismatch_pct = 100 * abs(attenuation_ratio - 1)

* Trial levels of codes 512, 768, 640, 704 and 672 from the full reference as it arrives on
* chip, and of codes 656 and 664 from the settled references. A fine code f counts f - 16 fine
* steps from vfm, and the shared terminations add half a coarse unit, so the fine trials also
* carry any error of the scaled reference.
let dac1 = span1 * (16/16 - 1)
let dac2 = span2 * (24/16 - 1)
let dac3 = span3 * (20/16 - 1)
let dac4 = span4 * (22/16 - 1)
let dac5 = span5 * (21/16 - 1)
let dac5_settled = span_settled * (21/16 - 1)
let dac6 = span_settled * (20/16 - 1) + span_settled / 32 + (16 - 16) * fine_span_settled / 16
let dac7 = span_settled * (20/16 - 1) + span_settled / 32 + (24 - 16) * fine_span_settled / 16
let trial1_error_lsb = (vtop1 / attenuation - (dac1 - vin_sampled)) / lsb
let trial2_error_lsb = (vtop2 / attenuation - (dac2 - vin_sampled)) / lsb
let trial3_error_lsb = (vtop3 / attenuation - (dac3 - vin_sampled)) / lsb
let trial4_error_lsb = (vtop4 / attenuation - (dac4 - vin_sampled)) / lsb
let trial5_error_lsb = (vtop5 / attenuation - (dac5 - vin_sampled)) / lsb
let trial6_error_lsb = (vtop6 / fine_attenuation - (dac6 - vin_sampled)) / lsb
let trial7_error_lsb = (vtop7 / fine_attenuation - (dac7 - vin_sampled)) / lsb
let coarse_error_lsb = max(max(abs(trial1_error_lsb), abs(trial2_error_lsb)), max(abs(trial3_error_lsb), abs(trial4_error_lsb)))
let coarse_error_lsb = max(coarse_error_lsb, abs(trial5_error_lsb))
let top_error_lsb = max(coarse_error_lsb, max(abs(trial6_error_lsb), abs(trial7_error_lsb)))
let trial5_residue_lsb = -vtop5 / attenuation / lsb

* Shift of the fine trials against the coarse ones that the circuit leaves: the settled level
* error at the end of trial 6 less that at the end of trial 5. It shows up as a code error
* next to every 32nd code.
let coarse_settled_lsb = (vtop_before6 / attenuation - (dac5_settled - vin_sampled)) / lsb
let fine_settled_lsb = (vtop_before7 / fine_attenuation - (dac6 - vin_sampled)) / lsb
let fine_shift_lsb = fine_settled_lsb - coarse_settled_lsb

* Recovery of the largest fine group: on vfm after the coarse group-8 step of trial 2, and on
* its line at the first fine trial, where it leaves vfm for vfp (P) or vfn (N). Each time
* constant is taken between half and half/e of the peak deviation from the line it sits on.
let park_dev_p = abs(v(fp16) - v(vfm))
let park_dev_n = abs(v(fn16) - v(vfm))
let tp0 = t_sample_fall + tclk
let tp1 = tp0 + 4n
meas tran park_peak_p max park_dev_p from=tp0 to=tp1
meas tran t_park_peak_p max_at park_dev_p from=tp0 to=tp1
meas tran t_park_half_p when park_dev_p=park_peak_p/2 fall=1 td=$&t_park_peak_p
meas tran t_park_tau_p when park_dev_p=park_peak_p/5.4366 fall=1 td=$&t_park_peak_p
meas tran park_peak_n max park_dev_n from=tp0 to=tp1
meas tran t_park_peak_n max_at park_dev_n from=tp0 to=tp1
meas tran t_park_half_n when park_dev_n=park_peak_n/2 fall=1 td=$&t_park_peak_n
meas tran t_park_tau_n when park_dev_n=park_peak_n/5.4366 fall=1 td=$&t_park_peak_n
let park_tau_ps = max(t_park_tau_p - t_park_half_p, t_park_tau_n - t_park_half_n) / 1p
let park_kick_mv = max(park_peak_p, park_peak_n) / 1m

let fine_dev_p = abs(v(fp16) - v(vfp))
let fine_dev_n = abs(v(fn16) - v(vfn))
let tk1 = te6 + 4n
meas tran fine_peak_p max fine_dev_p from=te6 to=tk1
meas tran t_fine_peak_p max_at fine_dev_p from=te6 to=tk1
meas tran t_fine_half_p when fine_dev_p=fine_peak_p/2 fall=1 td=$&t_fine_peak_p
meas tran t_fine_tau_p when fine_dev_p=fine_peak_p/5.4366 fall=1 td=$&t_fine_peak_p
meas tran fine_peak_n max fine_dev_n from=te6 to=tk1
meas tran t_fine_peak_n max_at fine_dev_n from=te6 to=tk1
meas tran t_fine_half_n when fine_dev_n=fine_peak_n/2 fall=1 td=$&t_fine_peak_n
meas tran t_fine_tau_n when fine_dev_n=fine_peak_n/5.4366 fall=1 td=$&t_fine_peak_n
let line_tau_ps = max(t_fine_tau_p - t_fine_half_p, t_fine_tau_n - t_fine_half_n) / 1p
let fine_tau_ps = max(park_tau_ps, line_tau_ps)
let fine_kick_mv = max(fine_peak_p, fine_peak_n) / 1m

* Termination plates at the second fine latch instant: what is left of their difference
let share_left_mv = abs(v(cpt) - v(cnt))
meas tran share_left_at7 find share_left_mv at=tl7
let share_residue_mv = share_left_at7 / 1m

* Top-plate excursion from the full-scale first sample on, and the range of the fine bottom plates
meas tran top_p_high max v(top_p) from=$&excursion_start to=$&run_end
meas tran top_n_high max v(top_n) from=$&excursion_start to=$&run_end
meas tran top_p_low min v(top_p) from=$&excursion_start to=$&run_end
meas tran top_n_low min v(top_n) from=$&excursion_start to=$&run_end
meas tran fine_p_high max v(fp16) from=$&excursion_start to=$&run_end
meas tran fine_n_high max v(fn16) from=$&excursion_start to=$&run_end
meas tran fine_p_low min v(fp16) from=$&excursion_start to=$&run_end
meas tran fine_n_low min v(fn16) from=$&excursion_start to=$&run_end
meas tran supply_low min v(vdd) from=$&excursion_start to=$&run_end
let top_high_v = max(top_p_high, top_n_high)
let top_low_v = min(top_p_low, top_n_low)
let top_headroom_mv = (supply_low - top_high_v) / 1m
let fine_bottom_high_v = max(fine_p_high, fine_n_high)
let fine_bottom_low_v = min(fine_p_low, fine_n_low)

* Largest excess over the supply between two terminals of a bootstrap device.
* The pass devices' gate-to-bulk voltage is left out, since their channel is
* inverted whenever the gate is boosted.
let over_p = abs(v(xsample_p.gate) - v(inp))
let over_p = max(over_p, abs(v(xsample_p.boot) - v(xsample_p.bot)))
let over_p = max(over_p, abs(v(xsample_p.boot) - v(xsample_p.xg)))
let over_p = max(over_p, abs(v(xsample_p.boot) - v(xsample_p.gate)))
let over_p = max(over_p, abs(v(xsample_p.gate) - v(xsample_p.mid)))
let over_p = max(over_p, abs(v(xsample_p.gate) - v(vdd)))
let over_p = max(over_p, abs(v(xsample_p.boot) - v(vdd)))
let over_p = max(over_p, abs(v(xsample_p.gate) - v(xsample_p.bot)))
let over_n = abs(v(xsample_n.gate) - v(inn))
let over_n = max(over_n, abs(v(xsample_n.boot) - v(xsample_n.bot)))
let over_n = max(over_n, abs(v(xsample_n.boot) - v(xsample_n.xg)))
let over_n = max(over_n, abs(v(xsample_n.boot) - v(xsample_n.gate)))
let over_n = max(over_n, abs(v(xsample_n.gate) - v(xsample_n.mid)))
let over_n = max(over_n, abs(v(xsample_n.gate) - v(vdd)))
let over_n = max(over_n, abs(v(xsample_n.boot) - v(vdd)))
let over_n = max(over_n, abs(v(xsample_n.gate) - v(xsample_n.bot)))
let boot_stress_over_vdd_mv = vecmax(max(over_p, over_n) - v(vdd)) / 1m

echo
print boot_off_ps
print boot_after_top_ps
print drive_after_boot_ps
print boot_after_drive_ps
print switch_after_term_ps
print hold_after_switch_ps
print boot_after_switch_ps
print line_after_vfm_ps
print vfm_after_line_ps
print attenuation
print fine_attenuation
print attenuation_ratio
print attenuation_mismatch_pct
print trial1_error_lsb
print trial2_error_lsb
print trial3_error_lsb
print trial4_error_lsb
print trial5_error_lsb
print trial6_error_lsb
print trial7_error_lsb
print coarse_error_lsb
print top_error_lsb
print trial5_residue_lsb
print fine_shift_lsb
print park_kick_mv
print park_tau_ps
print fine_kick_mv
print line_tau_ps
print fine_tau_ps
print share_residue_mv
print top_high_v
print top_low_v
print top_headroom_mv
print fine_bottom_high_v
print fine_bottom_low_v
print boot_stress_over_vdd_mv
.endc

.end
