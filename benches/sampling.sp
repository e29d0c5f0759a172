hingeref-sar sampling: track, sample and three trials on both sides of the array

.option method=gear reltol=1e-4

* Frame timing. A short first sample takes vinn at the top of the range, then the
* scored frame tracks for six cycles and samples at the rising edge of cycle 5.
.param tclk=15.625n
.param trise0=2n
.param tfall0=20n
.param trise=26n
.param tfall={trise+6*tclk}
.param tedge=100p
.param lsb={1.6/1024}

* Input: steps during tracking, then sits 1.25 LSB above the third trial level
.param vcmi=0.6
.param vd0=-0.8
.param vd1={0.2+1.25*lsb}
.param tstep=30n

* Supply
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
csupply vdd 0 200p

* Stand-in for the reference block: bench reference with 10 Ohm a line and the
* 20 pF decoupling, the full ladder for vcm, and the two buffer outputs across
* the fine ladder with about 2 pF between its taps.
vrefp_src rp_src 0 {vrefp}
vrefn_src rn_src 0 {vrefn}
rrefp rp_src vrefp 10
rrefn rn_src vrefn 10
cref vrefp vrefn 20p
rfull4 vrefn tap4 8k
rfull10 tap4 tap10 12k
rfull12 tap10 vcm 4k
rfull16 vcm vrefp 8k
cvcm vcm 0 10p
vlow_src low_src 0 {vrefn+0.25*(vrefp-vrefn)}
vhigh_src high_src 0 {vrefn+0.625*(vrefp-vrefn)}
rlow low_src fine_low 10
rhigh high_src fine_high 10
rfine11 fine_low vfn 2.2k
rfine13 vfn vfp 400
rfine24 vfp fine_high 2.2k
cfine vfp vfn 2p

* Differential input through 50 Ohm a line
vinp_src inp_src 0 pwl(0 {vcmi+vd0/2} {tstep} {vcmi+vd0/2} {tstep+1n} {vcmi+vd1/2})
vinn_src inn_src 0 pwl(0 {vcmi-vd0/2} {tstep} {vcmi-vd0/2} {tstep+1n} {vcmi-vd1/2})
rinp inp_src inp 50
rinn inn_src inn 50

* Logic through kit buffers
vsample_src sample_src 0 pwl(0 0 {trise0} 0 {trise0+tedge} {vdd} {tfall0} {vdd} {tfall0+tedge} 0
+ {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0)
xbuf_sample sample sample_src vdd 0 sg13g2_buf_4

* Trial 2 sets d8, trial 3 clears d8 and sets d4
.param ttrial2={tfall+tclk}
.param ttrial3={tfall+2*tclk}
vd8_src d8_src 0 pwl(0 0 {ttrial2} 0 {ttrial2+tedge} {vdd} {ttrial3} {vdd} {ttrial3+tedge} 0)
vd4_src d4_src 0 pwl(0 0 {ttrial3} 0 {ttrial3+tedge} {vdd})
vd8n_src d8n_src 0 pwl(0 {vdd} {ttrial2} {vdd} {ttrial2+tedge} 0 {ttrial3} 0 {ttrial3+tedge} {vdd})
vd4n_src d4n_src 0 pwl(0 {vdd} {ttrial3} {vdd} {ttrial3+tedge} 0)
xbuf_d8p d8p d8_src vdd 0 sg13g2_buf_1
xbuf_d4p d4p d4_src vdd 0 sg13g2_buf_1
xbuf_d8n d8n d8n_src vdd 0 sg13g2_buf_1
xbuf_d4n d4n d4n_src vdd 0 sg13g2_buf_1

* Static bits, one buffer a side for each level
xbuf_hip hip vdd vdd 0 sg13g2_buf_1
xbuf_lop lop 0 vdd 0 sg13g2_buf_1
xbuf_hin hin vdd vdd 0 sg13g2_buf_1
xbuf_lon lon 0 vdd 0 sg13g2_buf_1

* P side
xsample_p vdd 0 sample inp cp16 cp8 cp4 cp2 cp1 cpt bootstrap_switch
xtop_p vdd 0 sample top_p vcm top_switch
xdac_p top_p cp16 cp8 cp4 cp2 cp1 cpt fp16 fp8 fp4 fp2 fp1 fpt 0 cdac
xcoarse_p vdd 0 vrefp vrefn sample hip d8p d4p lop lop lop cp16 cp8 cp4 cp2 cp1 cpt coarse_driver
xfine_p vdd 0 vfp vfn lop lop lop lop lop lop fp16 fp8 fp4 fp2 fp1 fpt fine_driver

* N side
xsample_n vdd 0 sample inn cn16 cn8 cn4 cn2 cn1 cnt bootstrap_switch
xtop_n vdd 0 sample top_n vcm top_switch
xdac_n top_n cn16 cn8 cn4 cn2 cn1 cnt fn16 fn8 fn4 fn2 fn1 fnt 0 cdac
xcoarse_n vdd 0 vrefp vrefn sample lon d8n d4n hin hin hin cn16 cn8 cn4 cn2 cn1 cnt coarse_driver
xfine_n vdd 0 vfp vfn hin hin hin hin hin hin fn16 fn8 fn4 fn2 fn1 fnt fine_driver

.control
save v(vdd) v(vrefp) v(vrefn) v(vcm) v(sample) v(inp) v(inn) v(top_p) v(top_n) v(cp8) v(cn8)
+ v(xtop_p.gate) v(xtop_n.gate)
+ v(xsample_p.gate) v(xsample_p.boot) v(xsample_p.bot) v(xsample_p.xg) v(xsample_p.mid)
+ v(xsample_n.gate) v(xsample_n.boot) v(xsample_n.bot) v(xsample_n.xg) v(xsample_n.mid)
+ v(xcoarse_p.pg16) v(xcoarse_p.ng8) v(xcoarse_n.pg8) v(xcoarse_n.ng16) v(fp16) v(vfn)
tran 10p 160n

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

* Sampled input and top plates at the three latch instants
let vtop = v(top_p) - v(top_n)
let vspan = v(vrefp) - v(vrefn)
let vin = v(inp) - v(inn)
meas tran vin_sampled find vin at=t_top_off_p
let tl1 = t_sample_fall + 0.5*tclk
let tl2 = tl1 + tclk
let tl3 = tl2 + tclk
meas tran vtop1 find vtop at=tl1
meas tran vtop2 find vtop at=tl2
meas tran vtop3 find vtop at=tl3
meas tran topp1 find v(top_p) at=tl1
meas tran topp2 find v(top_p) at=tl2
meas tran topn1 find v(top_n) at=tl1
meas tran topn2 find v(top_n) at=tl2
meas tran cp8_1 find v(cp8) at=tl1
meas tran cp8_2 find v(cp8) at=tl2
meas tran cn8_1 find v(cn8) at=tl1
meas tran cn8_2 find v(cn8) at=tl2
meas tran span2 find vspan at=tl2
meas tran span3 find vspan at=tl3

* Attenuation from the group-8 step itself, so it holds at every capacitor corner
let attenuation = 4 * ((topp2 - topp1) - (topn2 - topn1)) / ((cp8_2 - cp8_1) - (cn8_2 - cn8_1))

* Trial levels of codes 512, 768 and 640, from the reference as it arrives on chip
let dac1 = 0
let dac2 = span2 / 2
let dac3 = span3 / 4
let trial1_error_lsb = (vtop1 / attenuation - (dac1 - vin_sampled)) / lsb
let trial2_error_lsb = (vtop2 / attenuation - (dac2 - vin_sampled)) / lsb
let trial3_error_lsb = (vtop3 / attenuation - (dac3 - vin_sampled)) / lsb
let top_error_lsb = max(abs(trial1_error_lsb), max(abs(trial2_error_lsb), abs(trial3_error_lsb)))
let trial3_residue_lsb = -vtop3 / attenuation / lsb

* Recovery of the largest fine group from the trial-2 kick. The time constant is
* taken between half and half/e of the peak, after the coarse edge has ended.
let fine_dev = abs(v(fp16) - v(vfn))
let tk0 = t_sample_fall + tclk
let tk1 = tk0 + 4n
meas tran fine_peak max fine_dev from=tk0 to=tk1
meas tran t_fine_peak max_at fine_dev from=tk0 to=tk1
meas tran t_fine_half when fine_dev=fine_peak/2 fall=1 td=$&t_fine_peak
meas tran t_fine_tau when fine_dev=fine_peak/5.4366 fall=1 td=$&t_fine_peak
let fine_tau_ps = (t_fine_tau - t_fine_half) / 1p
let fine_kick_mv = fine_peak / 1m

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
print attenuation
print trial1_error_lsb
print trial2_error_lsb
print trial3_error_lsb
print top_error_lsb
print trial3_residue_lsb
print fine_kick_mv
print fine_tau_ps
print boot_stress_over_vdd_mv
.endc

.end
