Start-up of the replica bias and both reference buffers from a supply ramp
.include spice/reference.spice
.param vdd=1.2 vrefp=1.0 vrefn=0.2
.options method=gear reltol=1e-4

* supply ramp from 0 in 100 ns, bench reference already present
vsupply supply 0 dc {vdd} pwl(0 0 10n 0 110n {vdd})
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 10
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 10

xbias vdd 0 vbn vbp bias
xref vdd 0 vrefp vrefn vbn vbp vcm vfp vfn reference

* working point, started in the on state
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6}

.control
save supply vdd xref.replica xref.top xref.bottom vfp vfn
op
let supply = v(vdd)
let replica = v(xref.replica)
let top = v(xref.top)
let bottom = v(xref.bottom)
let fine_span = v(vfp) - v(vfn)
if replica < 0.5 | fine_span < 20m
  echo Error: the working point has the reference off
end
set wr_singlescale
set wr_vecnames
wrdata working.txt supply replica top bottom fine_span

tran 1n 6u
let supply = v(vdd)
let replica = v(xref.replica)
let top = v(xref.top)
let bottom = v(xref.bottom)
let fine_span = v(vfp) - v(vfn)
wrdata startup.txt supply replica top bottom fine_span
.endc
.end
