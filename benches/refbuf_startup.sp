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
xref vdd 0 vrefp vrefn vbn vbp vcm vfp vfn vfm reference

* working point, started in the on state
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6}

.control
save supply vdd xref.replica xref.top xref.bottom vfp vfn
* drain currents, replica bias
save @n.xref.xbias.xm1.nsg13_lv_nmos[ids] @n.xref.xbias.xm2.nsg13_lv_nmos[ids] @n.xref.xbias.xm3.nsg13_lv_nmos[ids] @n.xref.xbias.xm4.nsg13_lv_pmos[ids] @n.xref.xbias.xm5.nsg13_lv_pmos[ids] @n.xref.xbias.xm6.nsg13_lv_pmos[ids] @n.xref.xbias.xm7.nsg13_lv_pmos[ids] @n.xref.xbias.xm8.nsg13_lv_nmos[ids] @n.xref.xbias.xm9.nsg13_lv_pmos[ids] @n.xref.xbias.xm10.nsg13_lv_nmos[ids] @n.xref.xbias.xm11.nsg13_lv_pmos[ids] @n.xref.xbias.xm12.nsg13_lv_nmos[ids]
* drain currents, refbuf_low
save @n.xref.xlow.xm1.nsg13_lv_pmos[ids] @n.xref.xlow.xm2.nsg13_lv_pmos[ids] @n.xref.xlow.xm3.nsg13_lv_pmos[ids] @n.xref.xlow.xm4.nsg13_lv_nmos[ids] @n.xref.xlow.xm5.nsg13_lv_nmos[ids] @n.xref.xlow.xm6.nsg13_lv_nmos[ids] @n.xref.xlow.xm7.nsg13_lv_nmos[ids] @n.xref.xlow.xm8.nsg13_lv_pmos[ids] @n.xref.xlow.xm9.nsg13_lv_pmos[ids] @n.xref.xlow.xm10.nsg13_lv_pmos[ids] @n.xref.xlow.xm11.nsg13_lv_pmos[ids] @n.xref.xlow.xm12.nsg13_lv_pmos[ids] @n.xref.xlow.xm13.nsg13_lv_nmos[ids] @n.xref.xlow.xm14.nsg13_lv_nmos[ids] @n.xref.xlow.xm15.nsg13_lv_pmos[ids]
* drain currents, refbuf_high
save @n.xref.xhigh.xm1.nsg13_lv_nmos[ids] @n.xref.xhigh.xm2.nsg13_lv_nmos[ids] @n.xref.xhigh.xm3.nsg13_lv_nmos[ids] @n.xref.xhigh.xm4.nsg13_lv_pmos[ids] @n.xref.xhigh.xm5.nsg13_lv_pmos[ids] @n.xref.xhigh.xm6.nsg13_lv_pmos[ids] @n.xref.xhigh.xm7.nsg13_lv_pmos[ids] @n.xref.xhigh.xm8.nsg13_lv_nmos[ids] @n.xref.xhigh.xm9.nsg13_lv_nmos[ids] @n.xref.xhigh.xm10.nsg13_lv_nmos[ids] @n.xref.xhigh.xm11.nsg13_lv_nmos[ids] @n.xref.xhigh.xm12.nsg13_lv_pmos[ids]
op
tran 1n 10u

* the same figures in the operating point and in the ramp
foreach analysis op1 tran1
  setplot $analysis
  let supply = v(vdd)
  let replica = v(xref.replica)
  let top = v(xref.top)
  let bottom = v(xref.bottom)
  let fine_span = v(vfp) - v(vfn)
  let replica_m1 = @n.xref.xbias.xm1.nsg13_lv_nmos[ids]
  let replica_m2 = @n.xref.xbias.xm2.nsg13_lv_nmos[ids]
  let replica_m3 = @n.xref.xbias.xm3.nsg13_lv_nmos[ids]
  let replica_m4 = @n.xref.xbias.xm4.nsg13_lv_pmos[ids]
  let replica_m5 = @n.xref.xbias.xm5.nsg13_lv_pmos[ids]
  let replica_m6 = @n.xref.xbias.xm6.nsg13_lv_pmos[ids]
  let replica_m7 = @n.xref.xbias.xm7.nsg13_lv_pmos[ids]
  let replica_m8 = @n.xref.xbias.xm8.nsg13_lv_nmos[ids]
  let replica_m9 = @n.xref.xbias.xm9.nsg13_lv_pmos[ids]
  let replica_m10 = @n.xref.xbias.xm10.nsg13_lv_nmos[ids]
  let replica_m11 = @n.xref.xbias.xm11.nsg13_lv_pmos[ids]
  let replica_m12 = @n.xref.xbias.xm12.nsg13_lv_nmos[ids]
  let low_m1 = @n.xref.xlow.xm1.nsg13_lv_pmos[ids]
  let low_m2 = @n.xref.xlow.xm2.nsg13_lv_pmos[ids]
  let low_m3 = @n.xref.xlow.xm3.nsg13_lv_pmos[ids]
  let low_m4 = @n.xref.xlow.xm4.nsg13_lv_nmos[ids]
  let low_m5 = @n.xref.xlow.xm5.nsg13_lv_nmos[ids]
  let low_m6 = @n.xref.xlow.xm6.nsg13_lv_nmos[ids]
  let low_m7 = @n.xref.xlow.xm7.nsg13_lv_nmos[ids]
  let low_m8 = @n.xref.xlow.xm8.nsg13_lv_pmos[ids]
  let low_m9 = @n.xref.xlow.xm9.nsg13_lv_pmos[ids]
  let low_m10 = @n.xref.xlow.xm10.nsg13_lv_pmos[ids]
  let low_m11 = @n.xref.xlow.xm11.nsg13_lv_pmos[ids]
  let low_m12 = @n.xref.xlow.xm12.nsg13_lv_pmos[ids]
  let low_m13 = @n.xref.xlow.xm13.nsg13_lv_nmos[ids]
  let low_m14 = @n.xref.xlow.xm14.nsg13_lv_nmos[ids]
  let low_m15 = @n.xref.xlow.xm15.nsg13_lv_pmos[ids]
  let high_m1 = @n.xref.xhigh.xm1.nsg13_lv_nmos[ids]
  let high_m2 = @n.xref.xhigh.xm2.nsg13_lv_nmos[ids]
  let high_m3 = @n.xref.xhigh.xm3.nsg13_lv_nmos[ids]
  let high_m4 = @n.xref.xhigh.xm4.nsg13_lv_pmos[ids]
  let high_m5 = @n.xref.xhigh.xm5.nsg13_lv_pmos[ids]
  let high_m6 = @n.xref.xhigh.xm6.nsg13_lv_pmos[ids]
  let high_m7 = @n.xref.xhigh.xm7.nsg13_lv_pmos[ids]
  let high_m8 = @n.xref.xhigh.xm8.nsg13_lv_nmos[ids]
  let high_m9 = @n.xref.xhigh.xm9.nsg13_lv_nmos[ids]
  let high_m10 = @n.xref.xhigh.xm10.nsg13_lv_nmos[ids]
  let high_m11 = @n.xref.xhigh.xm11.nsg13_lv_nmos[ids]
  let high_m12 = @n.xref.xhigh.xm12.nsg13_lv_pmos[ids]
end

setplot op1
if replica < 0.5 | fine_span < 20m | abs(low_m12) < 1u
  echo Error: the working point has the reference off
end
set wr_singlescale
set wr_vecnames
wrdata working.txt supply replica top bottom fine_span
+ replica_m1 replica_m2 replica_m3 replica_m4 replica_m5 replica_m6 replica_m7 replica_m8 replica_m9 replica_m10 replica_m11 replica_m12
+ low_m1 low_m2 low_m3 low_m4 low_m5 low_m6 low_m7 low_m8 low_m9 low_m10 low_m11 low_m12
+ low_m13 low_m14 low_m15 high_m1 high_m2 high_m3 high_m4 high_m5 high_m6 high_m7 high_m8 high_m9
+ high_m10 high_m11 high_m12
setplot tran1
wrdata startup.txt supply replica top bottom fine_span
+ replica_m1 replica_m2 replica_m3 replica_m4 replica_m5 replica_m6 replica_m7 replica_m8 replica_m9 replica_m10 replica_m11 replica_m12
+ low_m1 low_m2 low_m3 low_m4 low_m5 low_m6 low_m7 low_m8 low_m9 low_m10 low_m11 low_m12
+ low_m13 low_m14 low_m15 high_m1 high_m2 high_m3 high_m4 high_m5 high_m6 high_m7 high_m8 high_m9
+ high_m10 high_m11 high_m12
.endc
.end
