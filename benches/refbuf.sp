Loop gain and phase margin of both reference buffers
.param vdd=1.2 vrefp=1.0 vrefn=0.2

vsupply supply 0 {vdd}
rsupply supply vdd 1

* loop of refbuf_low, broken between the ladder end and its sense input
vrefp_a refp_source_a 0 {vrefp}
rrefp_a refp_source_a vrefp_a 10
vrefn_a refn_source_a 0 {vrefn}
rrefn_a refn_source_a vrefn_a 10
xbias_a vdd 0 vbn_a vbp_a bias
xfull_a vrefp_a vrefn_a 0 tap4_a tap10_a vcm_a ladder_full
xbias_ref_a vdd 0 vbn_a tap10_a replica_a replica_a pbias_a nbias_a ncasc_a pcasc_a refbuf_bias
xlow_a vdd 0 pbias_a nbias_a ncasc_a pcasc_a tap4_a sense_a bottom_a refbuf_low
xhigh_a vdd 0 pbias_a nbias_a ncasc_a pcasc_a tap10_a top_a top_a refbuf_high
xfine_a top_a bottom_a 0 vfp_a vfn_a vfm_a ladder_fine
xdecap_a vrefp_a vrefn_a vfp_a vfn_a vcm_a tap4_a tap10_a 0 ref_decap
vprobe_low sense_a bottom_a dc 0 ac 0
iprobe_low 0 sense_a dc 0 ac 0
* fine arrays, 1.2 pF a side behind their switches
rarray_p_a vfp_a array_p_a 300
xarray_p_a array_p_a 0 cap_cmim w=27.7u l=27.7u
rarray_n_a vfn_a array_n_a 300
xarray_n_a array_n_a 0 cap_cmim w=27.7u l=27.7u

* loop of refbuf_high, broken between the ladder end and its sense input
vrefp_b refp_source_b 0 {vrefp}
rrefp_b refp_source_b vrefp_b 10
vrefn_b refn_source_b 0 {vrefn}
rrefn_b refn_source_b vrefn_b 10
xbias_b vdd 0 vbn_b vbp_b bias
xfull_b vrefp_b vrefn_b 0 tap4_b tap10_b vcm_b ladder_full
xbias_ref_b vdd 0 vbn_b tap10_b replica_b replica_b pbias_b nbias_b ncasc_b pcasc_b refbuf_bias
xlow_b vdd 0 pbias_b nbias_b ncasc_b pcasc_b tap4_b bottom_b bottom_b refbuf_low
xhigh_b vdd 0 pbias_b nbias_b ncasc_b pcasc_b tap10_b sense_b top_b refbuf_high
xfine_b top_b bottom_b 0 vfp_b vfn_b vfm_b ladder_fine
xdecap_b vrefp_b vrefn_b vfp_b vfn_b vcm_b tap4_b tap10_b 0 ref_decap
vprobe_high sense_b top_b dc 0 ac 0
iprobe_high 0 sense_b dc 0 ac 0
* fine arrays, 1.2 pF a side behind their switches
rarray_p_b vfp_b array_p_b 300
xarray_p_b array_p_b 0 cap_cmim w=27.7u l=27.7u
rarray_n_b vfn_b array_n_b 300
xarray_n_b array_n_b 0 cap_cmim w=27.7u l=27.7u

.control
save sense_a bottom_a sense_b top_b tap4_a tap10_b vprobe_low#branch vprobe_high#branch

* a failed operating point falls back to a transient one, so check that both loops closed
op
if abs(v(bottom_a) - v(tap4_a)) > 5m | abs(v(top_b) - v(tap10_b)) > 5m
  echo Error: a buffer did not reach its working point
end

* Tian's method: a voltage run and a current run at the same break
alter @vprobe_low[acmag] = 1
alter @vprobe_high[acmag] = 1
ac dec 40 1 1g
alter @vprobe_low[acmag] = 0
alter @vprobe_high[acmag] = 0
alter @iprobe_low[acmag] = 1
alter @iprobe_high[acmag] = 1
ac dec 40 1 1g

let tv_low = -ac1.v(bottom_a) / ac1.v(sense_a)
let ti_low = ac2.i(vprobe_low) / (1 - ac2.i(vprobe_low))
let loop_low = (tv_low * ti_low - 1) / (tv_low + ti_low + 2)
let tv_high = -ac1.v(top_b) / ac1.v(sense_b)
let ti_high = ac2.i(vprobe_high) / (1 - ac2.i(vprobe_high))
let loop_high = (tv_high * ti_high - 1) / (tv_high + ti_high + 2)
wrdata loop_low.txt loop_low
wrdata loop_high.txt loop_high
.endc
.end
