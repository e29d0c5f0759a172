* fine_settle: fine-reference residue at the latch instant after a coarse kick of the top plates

.include spice/reference.spice

.option method=gear reltol=1e-4

* Trial timing: the step comes at a rising edge, the latch fires half a clock later
.param tstep=20n
.csparam tstep_c={tstep}
.csparam before={tstep-1n}
.csparam latch={tstep+7.8n}
.csparam kick_end={tstep+20n}
.csparam settled={tstep+300n}

* Supply and bench reference, each through its source impedance
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vrefp_src vrefp_src 0 {vrefp}
rrefp vrefp_src vrefp 10
vrefn_src vrefn_src 0 {vrefn}
rrefn vrefn_src vrefn 10

xbias vdd 0 vbn vbp bias
xreference vdd 0 vrefp vrefn vbn vbp vcm vfp vfn reference

* Fine arrays at their start state, as in the coarse trials
xfine_p vdd 0 vfp vfn 0 0 0 0 0 0 fp16 fp8 fp4 fp2 fp1 fpt fine_driver
xfine_n vdd 0 vfp vfn vdd vdd vdd vdd vdd vdd fn16 fn8 fn4 fn2 fn1 fnt fine_driver
xdac_p top_p cp16 cp8 cp4 cp2 cp1 cpt fp16 fp8 fp4 fp2 fp1 fpt 0 cdac
xdac_n top_n cn16 cn8 cn4 cn2 cn1 cnt fn16 fn8 fn4 fn2 fn1 fnt 0 cdac

* The top plates float after sampling; 1 GOhm only gives the operating point a path
rbleed_p top_p vcm 1g
rbleed_n top_n vcm 1g

* Coarse group 16 moves by the full reference with a 100 ps edge through 20 Ohm, about 0.19 V
* on each top plate; the bench stands in for the coarse drivers here
vc16p c16p_src 0 pwl(0 {vrefn} {tstep} {vrefn} {tstep+100p} {vrefp})
rc16p c16p_src cp16 20
vc16n c16n_src 0 pwl(0 {vrefp} {tstep} {vrefp} {tstep+100p} {vrefn})
rc16n c16n_src cn16 20
rc8p cp8 vrefn 20
rc4p cp4 vrefn 20
rc2p cp2 vrefn 20
rc1p cp1 vrefn 20
rctp cpt vrefn 20
rc8n cn8 vrefp 20
rc4n cn4 vrefp 20
rc2n cn2 vrefp 20
rc1n cn1 vrefp 20
rctn cnt vrefp 20

.save v(vfp) v(vfn) v(top_p) v(top_n)

.control
tran 10p $&settled
let span = v(vfp) - v(vfn)
let top = v(top_p) - v(top_n)
meas tran span_before find span at=$&before
meas tran span_latch find span at=$&latch
meas tran span_final find span at=$&settled
meas tran top_before find top at=$&before
meas tran top_after find top at=$&settled
meas tran kick_min min span from=$&tstep_c to=$&kick_end
let top_step = (top_after - top_before) / 2
let residue = 16 * abs(span_latch - span_final) / span_final
let kick = 1000 * (span_final - kick_min)
let drift = 16 * abs(span_before - span_final) / span_final
echo "top_step_v = $&top_step"
echo "kick_mv = $&kick"
echo "drift_lsb = $&drift"
echo "residue_lsb = $&residue"
.endc
.end
