* comparator_noise: preamplifier noise in the amplify and storage phases
.include spice/comparator.spice
.include spice/reference.spice
.options method=gear reltol=1e-4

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

* static phase controls, amplify phase unless storing=1
.param storing=0
vclk clk 0 {vdd}
ven comp_en 0 {vdd*(1-storing)}
vsample sample 0 {vdd*storing}

* The AC input rides on low_p and high_n of the arrays through 100 Ohm, so every reference
* line feeds both top plates alike.

.include benches/comparator_arrays.inc

vbottom_p low_p_src vrefn dc 0 ac 0.5
vbottom_n high_n_src vrefp dc 0 ac 0.5 180
rbottom_p low_p_src low_p 100
rbottom_n high_n_src high_n 100

* The top switches stay open in both phases. Their noise is frozen on the top plates at the
* edge that also opens the storage switches, and the budget counts it as kT/C of sampling.
* The 100 MOhm holds stand for the reset of every frame. They keep the top plates within a
* few mV of vcm against the leakage of the open switches (about 60 pA at ff_hot), and add
* a few uV of noise above 100 kHz.
xtop_p vdd 0 0 top_p vcm top_switch
xtop_n vdd 0 0 top_n vcm top_switch
rhold_p top_p vcm 100meg
rhold_n top_n vcm 100meg

* zero-volt probes for the comparator's input current
vprobe_p top_p inp 0
vprobe_n top_n inn 0

xdut vdd 0 inp inn clk comp_en sample vcm vbn vbp dec comparator

* The storage nodes return to vcm at the end of each storage phase. Without these,
* gate leakage would set their DC level in the amplify phase.
rhold_xp xdut.xp vcm 1g
rhold_xn xdut.xn vcm 1g

* probes for the storage capacitor voltages and the temperature
estore_p store_p 0 xdut.p1p xdut.xp 1
estore_n store_n 0 xdut.p1n xdut.xn 1
btemperature celsius 0 v=temper
rtemperature celsius 0 1k

.control
* amplify phase, both preamplifiers to the latch inputs
noise v(xdut.p2p,xdut.p2n) vbottom_p dec 20 1e5 1e11
set amplify_out = $&onoise_total
ac lin 1 10meg 10meg
let gain = abs(v(xdut.p2p) - v(xdut.p2n))/abs(v(inp) - v(inn))
let capacitance = 1e15*abs(i(vprobe_p))/(2*pi*10meg*abs(v(inp)))
let attenuation = abs(v(inp) - v(inn))/abs(v(low_p) - v(high_n))
set attenuation = $&attenuation
set amplify_gain = $&gain
set input_ff = $&capacitance

* storage phase, first preamplifier onto the storage capacitors
alterparam storing=1
reset
noise v(store_p,store_n) vbottom_p dec 20 1e5 1e11
set storage_out = $&onoise_total
ac lin 1 1meg 1meg
let gain = abs(v(store_p) - v(store_n))/abs(v(inp) - v(inn))
set first_gain = $&gain
op
let kelvin = v(celsius) + 273.15
let storage_c = @c.xdut.xstore.xc1.c1[capacitance]
let first_tail_v = v(xdut.xpre1.tail)
let first_output_v = v(xdut.p1p)
let second_output_v = v(xdut.p2p)
let first_tail_ua = 1e6*@n.xdut.xpre1.xm3.nsg13_lv_nmos[ids]
let first_bleed_ua = 1e6*@n.xdut.xpre1.xm4.nsg13_lv_pmos[ids]
let first_pair_vds = v(xdut.p1n) - v(xdut.xpre1.tail)
let first_bleed_vsd = v(vdd) - v(xdut.p1n)

* The storage-phase noise already holds the switches' kT/C. The 2kT/(C A1^2) term
* is still added as budgeted, so input_uv is an upper bound.
let first_gain = $first_gain
let amplify_gain = $amplify_gain
let input_ff = $input_ff
let storage_ff = 1e15*storage_c
let amplify_uv = 1e6*$amplify_out/amplify_gain
let storage_uv = 1e6*$storage_out/first_gain
let ktc_uv = 1e6*sqrt(2*1.380649e-23*kelvin/storage_c)/first_gain
let input_uv = sqrt(amplify_uv^2 + storage_uv^2 + ktc_uv^2)
let attenuation = $attenuation
print first_gain amplify_gain input_ff storage_ff attenuation
print first_tail_v first_output_v second_output_v
print first_tail_ua first_bleed_ua first_pair_vds first_bleed_vsd
print amplify_uv storage_uv ktc_uv input_uv
echo "comparator noise is an estimate from .noise of the amplify and storage phases, referred to the input"
.endc
.end
