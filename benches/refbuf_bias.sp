Loop gain and phase margin of the replica loop in refbuf_bias
.param vdd=1.2 vrefp=1.0 vrefn=0.2

vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10

* whole reference, with the replica loop broken between the replica resistor and the OTA input
xbias vdd 0 vbn vbp bias
xfull vrefp vrefn 0 tap4 tap10 vcm ladder_full
xbias_ref vdd 0 vbn tap10 sense replica pbias nbias ncasc pcasc refbuf_bias
xlow vdd 0 pbias nbias ncasc pcasc tap4 bottom bottom refbuf_low
xhigh vdd 0 pbias nbias ncasc pcasc tap10 top top refbuf_high
xfine top bottom 0 vfp vfn vfm ladder_fine
xdecap vrefp vrefn vfp vfn vcm tap4 tap10 0 ref_decap
vprobe sense replica dc 0 ac 0
iprobe 0 sense dc 0 ac 0

.control
save sense replica bottom top tap4 tap10 vprobe#branch

* a failed operating point falls back to a transient one, so check that every loop closed
op
if abs(v(replica) - v(tap10)) > 20m | abs(v(bottom) - v(tap4)) > 5m | abs(v(top) - v(tap10)) > 5m
  echo Error: the reference did not reach its working point
end

* Tian's method, as in the refbuf bench
alter @vprobe[acmag] = 1
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

let tv = -ac1.v(replica) / ac1.v(sense)
let ti = ac2.i(vprobe) / (1 - ac2.i(vprobe))
let loop_replica = (tv * ti - 1) / (tv + ti + 2)
wrdata loop_replica.txt loop_replica
.endc
.end
