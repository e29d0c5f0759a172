* comparator_offset: residual input offset after output offset storage, from a slow ramp
.include spice/comparator.spice
.include spice/reference.spice
.options method=gear reltol=1e-4

* clock period 15.625 ns; storage in cycles 0 to 4, then 48 trials
.param period=15.625n edge=100p
.param trials=48
.param tstore={5*period}
.param tend={(5+trials)*period}

* Ramp of the top-plate difference, about -3.2 to +3.2 mV over the trials. The two stimulus
* groups of the arrays move the top-plate difference by 0.225 V for each volt of their difference.
.param span=3.2m
.param drive={span/0.225}

* supply and the IP's own bias
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecap vdd 0 100p
xbias vdd 0 vbn vbp bias

* bench reference through 10 Ohm a line, vcm from the IP's own reference
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
xreference vdd 0 vrefp vrefn vbn vbp vcm vfp vfn vfm reference

* clock and frame controls, each behind 200 Ohm
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 200
vsample sample_src 0 pwl(0 {vdd} {tstore+edge} {vdd} {tstore+2*edge} 0)
rsample sample_src sample 200
ven comp_en_src 0 pwl(0 0 {tstore+edge} 0 {tstore+2*edge} {vdd})
ren comp_en_src comp_en 200

* The ramp rides on low_p and high_n of the arrays, through 100 Ohm. It steps to its start
* once the top switches are open, so the offset is stored at exactly zero input.
.param tramp={tstore+period/4}
vstim_p low_p_src vrefn pwl(0 0 {tramp} 0 {tramp+edge} {-drive/2} {tend} {drive/2})
vstim_n high_n_src vrefp pwl(0 0 {tramp} 0 {tramp+edge} {drive/2} {tend} {-drive/2})
rstim_p low_p_src low_p 100
rstim_n high_n_src high_n 100

.include benches/comparator_arrays.inc

* top switches to vcm while sample is high
xtop_p vdd 0 sample top_p vcm top_switch
xtop_n vdd 0 sample top_n vcm top_switch

xdut vdd 0 top_p top_n clk comp_en sample vcm vbn vbp dec comparator

* Defined starting state for the operating point: the bias running and the SR latch holding
* a 0, so the solver need not choose a state of either bistable loop itself.
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6} v(xdut.xsr.q)=0 v(xdut.xsr.qb)={vdd}

.save v(dec) v(top_p) v(top_n) v(vdd)
* 200 ps print step: every sample's trip point within 1.5 uV of 20 ps (doc/notes/transient-step.md)
.tran 200p {tend}

.control
run
linearize
let step = time[1] - time[0]
let vhalf = 0.5*v(vdd)[0]
let difference = v(top_p) - v(top_n)

* one line a trial: top-plate difference at the latch instant, then the decision
* just before the next rising edge
echo "* trial input_mv decision" > offset_trials.txt
let trial = 0
while trial < 48
  let latch = floor((5 + trial + 0.5)*15.625e-9/step)
  let before = floor((6 + trial)*15.625e-9/step - 0.3e-9/step)
  let input_mv = 1e3*difference[$&latch]
  let decision = v(dec)[$&before] gt vhalf
  echo "$&trial $&input_mv $&decision" >> offset_trials.txt
  let trial = trial + 1
end
.endc
.end
