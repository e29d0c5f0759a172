Bias start-up from a supply ramp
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
xref vdd 0 vrefp vrefn vbn vbp vcm vfp vfn vfm reference

* comparator loads: the preamp1 and preamp2 tails on vbn (2 x 32/1 um), and the
* two preamp1 bleeds on vbp (2 x 20/1 um)
vnmos_meter vdd nmos_drain 0
xnmos_mirror nmos_drain vbn 0 0 sg13_lv_nmos w=64u l=1u ng=32
vpmos_meter pmos_drain 0 0
xpmos_mirror pmos_drain vbp vdd vdd sg13_lv_pmos w=40u l=1u ng=10

* working point, started in the on state
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6}

.control
save supply vdd vbn vbp xbias.nr vnmos_meter#branch vpmos_meter#branch
op
let supply = v(vdd)
let reference_branch = v(xbias.nr)
let nmos_mirror = i(vnmos_meter)
let pmos_mirror = i(vpmos_meter)
if nmos_mirror < 100u
  echo Error: the working point has the bias off
end
set wr_singlescale
set wr_vecnames
wrdata working.txt supply reference_branch nmos_mirror pmos_mirror

tran 1n 6u
let supply = v(vdd)
let reference_branch = v(xbias.nr)
let nmos_mirror = i(vnmos_meter)
let pmos_mirror = i(vpmos_meter)
wrdata startup.txt supply reference_branch nmos_mirror pmos_mirror
.endc
.end
