* comparator_charge: charge that the comparator inputs and the open top switches take beyond their small-signal capacitance

.include spice/comparator.spice
.include spice/reference.spice
.options method=gear reltol=1e-4

* Supply, bias and reference as in comparator_noise
vsupply supply 0 {vdd}
rsupply supply vdd 1
cdecap vdd 0 100p
xbias vdd 0 vbn vbp bias
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
xreference vdd 0 vrefp vrefn vbn vbp vcm vfp vfn vfm reference

* Offset storage for 40 ns with both inputs at vcm, then the amplify phase
vclk clk 0 {vdd}
ven comp_en 0 pwl(0 0 40n 0 40.1n {vdd})
vsample sample 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

* Differential input about vcm in steps: 2 mV, then 10 mV to 400 mV, each held for 6 ns,
* about the time from a trial's step to its latch. A slow ramp read both ways was tried first
* and the inputs' leakage over its 1.6 us moved the charge by as much as the effect.
vdifference difference 0 pwl(
+ 0 0 60n 0 60.5n 2m 66n 2m 66.5n 10m 72n 10m
+ 72.5n 20m 78n 20m 78.5n 30m 84n 30m 84.5n 40m 90n 40m
+ 90.5n 50m 96n 50m 96.5n 60m 102n 60m 102.5n 70m 108n 70m
+ 108.5n 80m 114n 80m 114.5n 90m 120n 90m 120.5n 100m 126n 100m
+ 126.5n 110m 132n 110m 132.5n 120m 138n 120m 138.5n 130m 144n 130m
+ 144.5n 140m 150n 140m 150.5n 150m 156n 150m 156.5n 160m 162n 160m
+ 162.5n 170m 168n 170m 168.5n 180m 174n 180m 174.5n 190m 180n 190m
+ 180.5n 200m 186n 200m 186.5n 210m 192n 210m 192.5n 220m 198n 220m
+ 198.5n 230m 204n 230m 204.5n 240m 210n 240m 210.5n 250m 216n 250m
+ 216.5n 260m 222n 260m 222.5n 270m 228n 270m 228.5n 280m 234n 280m
+ 234.5n 290m 240n 290m 240.5n 300m 246n 300m 246.5n 310m 252n 310m
+ 252.5n 320m 258n 320m 258.5n 330m 264n 330m 264.5n 340m 270n 340m
+ 270.5n 350m 276n 350m 276.5n 360m 282n 360m 282.5n 370m 288n 370m
+ 288.5n 380m 294n 380m 294.5n 390m 300n 390m 300.5n 400m 306n 400m)
bsource_p inp_src 0 v=v(vcm)+v(difference)/2
bsource_n inn_src 0 v=v(vcm)-v(difference)/2
vprobe_p inp_src inp 0
vprobe_n inn_src inn 0
xtop_p vdd 0 0 inp vcm top_switch
xtop_n vdd 0 0 inn vcm top_switch
xdut vdd 0 inp inn clk comp_en sample vcm vbn vbp dec comparator

.control
tran 0.1n 308n

* Charge that each side took, and their difference
let charge_p = integ(i(vprobe_p))
let charge_n = integ(i(vprobe_n))
let charge_difference = charge_p - charge_n

* Small-signal slope from the 2 mV level, read at the end of its hold
meas tran charge_start find charge_difference at=60n
meas tran charge_small find charge_difference at=66n
let input_slope_ff = 1e15*(charge_small - charge_start)/2m
print input_slope_ff

* Charge beyond that slope at the end of every 10 mV level, in fC
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let level = $k*10m
  let at_level = 66n + $k*6n
  meas tran charge_level$k find charge_difference at=$&at_level
  let excess = 1e15*(charge_level$k - charge_start) - input_slope_ff*level
  echo "input_charge_$k = $&excess"
end
.endc
.end
