* model_array: capacitances of both arrays for the model, from AC currents at 1 MHz

* The sources below are measurement terminals, each an AC ground unless it is the one driven.
* Every bottom plate is held directly, because every group is driven in every trial. The fine
* drivers stay in place, resting on vfm, and load only their own terminals. The coarse drivers
* and term_switch stay in place as in the fine trials (share high, the terminations
* three-stated and tied), so their junctions count in the shared node's capacitance. The open
* top switches count in the top plates' capacitance to ground.
.csparam frequency=1e6
.param vfine=0.55
.param vcm=0.8

vsupply vdd 0 {vdd}
vfp_terminal vfp 0 0.5625
vfn_terminal vfn 0 0.5375
vfm_terminal vfm 0 0.55
vcm_terminal vcm 0 {vcm}
vrefp_terminal vrefp 0 {vrefp}
vrefn_terminal vrefn 0 {vrefn}
vshare share 0 {vdd}
xterm vdd 0 share cpt cnt hold term_switch

* P array
vtop_p top_p 0 dc {vcm} ac 0
vcp16 cp16 0 dc {vcm} ac 0
vcp8 cp8 0 dc {vcm} ac 0
vcp4 cp4 0 dc {vcm} ac 0
vcp2 cp2 0 dc {vcm} ac 0
vcp1 cp1 0 dc {vcm} ac 0
vcpt cpt 0 dc {vcm} ac 0
vfp16 fp16 0 dc {vfine} ac 0
vfp8 fp8 0 dc {vfine} ac 0
vfp4 fp4 0 dc {vfine} ac 0
vfp2 fp2 0 dc {vfine} ac 0
vfp1 fp1 0 dc {vfine} ac 0
vfpt fpt 0 dc {vfine} ac 0
xdac_p top_p cp16 cp8 cp4 cp2 cp1 cpt fp16 fp8 fp4 fp2 fp1 fpt 0 cdac
xfine_p vdd 0 vfp vfn vfm 0 0 0 0 0 0 0 fp16 fp8 fp4 fp2 fp1 fpt fine_driver
xcoarse_p vdd 0 vrefp vrefn 0 0 0 0 0 0 0 hold cp16 cp8 cp4 cp2 cp1 cpt coarse_driver
xtop_p vdd 0 0 top_p vcm top_switch

* N array
vtop_n top_n 0 dc {vcm} ac 0
vcn16 cn16 0 dc {vcm} ac 0
vcn8 cn8 0 dc {vcm} ac 0
vcn4 cn4 0 dc {vcm} ac 0
vcn2 cn2 0 dc {vcm} ac 0
vcn1 cn1 0 dc {vcm} ac 0
vcnt cnt 0 dc {vcm} ac 0
vfn16 fn16 0 dc {vfine} ac 0
vfn8 fn8 0 dc {vfine} ac 0
vfn4 fn4 0 dc {vfine} ac 0
vfn2 fn2 0 dc {vfine} ac 0
vfn1 fn1 0 dc {vfine} ac 0
vfnt fnt 0 dc {vfine} ac 0
xdac_n top_n cn16 cn8 cn4 cn2 cn1 cnt fn16 fn8 fn4 fn2 fn1 fnt 0 cdac
xfine_n vdd 0 vfp vfn vfm 0 0 0 0 0 0 0 fn16 fn8 fn4 fn2 fn1 fnt fine_driver
xcoarse_n vdd 0 vrefp vrefn 0 0 0 0 0 0 vdd hold cn16 cn8 cn4 cn2 cn1 cnt coarse_driver
xtop_n vdd 0 0 top_n vcm top_switch

.control
let omega = 2*pi*frequency

* Top plates driven. Each group's current is its capacitance to the top plate, and what the
* groups do not take goes to ground.
alter @vtop_p[acmag] = 1
alter @vtop_n[acmag] = 1
ac lin 1 $&frequency $&frequency
foreach side p n
  let to_groups = 0
  foreach kind c f
    foreach size 16 8 4 2 1 t
      let group_ff = 1e15*abs(imag(i(v$kind$side$size)))/omega
      let to_groups = to_groups + group_ff
      echo "$kind$side{$size}_ff = $&group_ff"
    end
  end
  let ground_ff = 1e15*abs(imag(i(vtop_$side)))/omega - to_groups
  echo "ctop_{$side}_ff = $&ground_ff"
end
alter @vtop_p[acmag] = 0
alter @vtop_n[acmag] = 0

* The coarse terminations together, so term_switch carries no current between them. What
* their sources give and the top plates do not take is the capacitance to ground of the node
* that they share in the fine trials.
alter @vcpt[acmag] = 1
alter @vcnt[acmag] = 1
ac lin 1 $&frequency $&frequency
foreach side p n
  let bottom_ff = 1e15*(abs(imag(i(vc{$side}t))) - abs(imag(i(vtop_$side))))/omega
  echo "bc{$side}t_ff = $&bottom_ff"
end
alter @vcpt[acmag] = 0
alter @vcnt[acmag] = 0
.endc
.end
