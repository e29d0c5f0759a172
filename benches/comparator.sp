* comparator: storage phase and twenty trials with small inputs of both signs
.include spice/comparator.spice
.include spice/reference.spice
.options method=gear reltol=1e-4

* clock period 15.625 ns, frame of 16 cycles
.param period=15.625n edge=100p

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
xreference vdd 0 vrefp vrefn vbn vbp vcm vfp vfn reference

* clock and frame controls, each behind 200 Ohm
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 200
vsample sample_src 0 pwl(0 {vdd} {5*period+edge} {vdd} {5*period+2*edge} 0
+ {15*period+edge} 0 {15*period+2*edge} {vdd} {21*period+edge} {vdd} {21*period+2*edge} 0)
rsample sample_src sample 200
vsample_n sample_n_src 0 pwl(0 0 {5*period+edge} 0 {5*period+2*edge} {vdd}
+ {15*period+edge} {vdd} {15*period+2*edge} 0 {21*period+edge} 0 {21*period+2*edge} {vdd})
rsample_n sample_n_src sample_n 200
ven comp_en_src 0 pwl(0 0 {5*period+edge} 0 {5*period+2*edge} {vdd}
+ {15*period+edge} {vdd} {15*period+2*edge} 0 {21*period+edge} 0 {21*period+2*edge} {vdd}
+ {31*period+edge} {vdd} {31*period+2*edge} 0)
ren comp_en_src comp_en 200

* Bottom plates of the two arrays, driven through 100 Ohm. The trials of the first
* frame put +200, -0.2, +0.2, -5, +5, -100, +0.2, +100, -0.2 and +0.73 mV between the
* top plates, each 0.2 ns after its rising edge, and the second frame the same with
* the signs swapped, so every small input follows a large one of the other sign.
vbottom_p bottom_p_src 0 pwl(
+ 0n 0.6 78.32n 0.6 78.42n 0.7 93.95n 0.7 94.05n 0.5999 109.6n 0.5999
+ 109.7n 0.6001 125.2n 0.6001 125.3n 0.5975 140.8n 0.5975 140.9n 0.6025
+ 156.4n 0.6025 156.5n 0.55 172.1n 0.55 172.2n 0.6001 187.7n 0.6001
+ 187.8n 0.65 203.3n 0.65 203.4n 0.5999 218.9n 0.5999 219n 0.600365
+ 234.6n 0.600365 234.7n 0.6 328.3n 0.6 328.4n 0.5 343.9n 0.5 344.1n 0.6001
+ 359.6n 0.6001 359.7n 0.5999 375.2n 0.5999 375.3n 0.6025 390.8n 0.6025
+ 390.9n 0.5975 406.4n 0.5975 406.6n 0.65 422.1n 0.65 422.2n 0.5999
+ 437.7n 0.5999 437.8n 0.55 453.3n 0.55 453.4n 0.6001 468.9n 0.6001
+ 469n 0.599635 484.6n 0.599635 484.7n 0.6)
vbottom_n bottom_n_src 0 pwl(
+ 0n 0.6 78.32n 0.6 78.42n 0.5 93.95n 0.5 94.05n 0.6001 109.6n 0.6001
+ 109.7n 0.5999 125.2n 0.5999 125.3n 0.6025 140.8n 0.6025 140.9n 0.5975
+ 156.4n 0.5975 156.5n 0.65 172.1n 0.65 172.2n 0.5999 187.7n 0.5999
+ 187.8n 0.55 203.3n 0.55 203.4n 0.6001 218.9n 0.6001 219n 0.599635
+ 234.6n 0.599635 234.7n 0.6 328.3n 0.6 328.4n 0.7 343.9n 0.7 344.1n 0.5999
+ 359.6n 0.5999 359.7n 0.6001 375.2n 0.6001 375.3n 0.5975 390.8n 0.5975
+ 390.9n 0.6025 406.4n 0.6025 406.6n 0.55 422.1n 0.55 422.2n 0.6001
+ 437.7n 0.6001 437.8n 0.65 453.3n 0.65 453.4n 0.5999 468.9n 0.5999
+ 469n 0.600365 484.6n 0.600365 484.7n 0.6)
rbottom_p bottom_p_src bottom_p 100
rbottom_n bottom_n_src bottom_n 100

* arrays of 2.6 pF and top switches to vcm while sample is high
carray_p bottom_p top_p 2.6p
carray_n bottom_n top_n 2.6p
xtop_p top_p sample_n vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2
xtop_n top_n sample_n vcm vdd sg13_lv_pmos w=4u l=0.13u ng=2

* comparator offset, +5 mV in the first frame and -5 mV in the second
vinject inp top_p pwl(0 5m 234.6n 5m 234.7n -5m)

xdut vdd 0 inp top_n clk comp_en sample vcm vbn dec comparator

* logic register that takes each decision at the next rising edge
vlogic logic_vdd 0 {vdd}
xregister decision decision_n clk dec logic_vdd logic_vdd 0 sg13g2_dfrbp_1

.save v(dec) v(decision) v(vdd) v(xdut.sap) v(xdut.san) i(vsupply)
.tran 20p 501n

.control
run
linearize
let step = time[1] - time[0]
let vhalf = 0.5*v(vdd)[0]

* each decision just before the next rising edge, and in the register after it
compose expected values 1 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 0 1 0
let wrong = 0
let trial = 0
while trial < 20
  let cycle = 5 + trial + 6*floor(trial/10)
  let before = floor(((cycle + 1)*15.625e-9 - 0.3e-9)/step)
  let after = floor(((cycle + 1)*15.625e-9 + 1e-9)/step)
  let bit_before = v(dec)[$&before] gt vhalf
  let bit_after = v(decision)[$&after] gt vhalf
  if bit_before ne expected[$&trial]
    let wrong = wrong + 1
  else
    if bit_after ne expected[$&trial]
      let wrong = wrong + 1
    end
  end
  let trial = trial + 1
end

* latch decision time, from the falling clock edge until the outputs are vdd/2 apart
let split = abs(v(xdut.sap) - v(xdut.san))
let worst = 0
let trial = 0
while trial < 20
  let cycle = 5 + trial + 6*floor(trial/10)
  let first = floor((cycle + 0.5)*15.625e-9/step)
  let last = first + floor(5e-9/step)
  let window = split[$&first,$&last]
  let waiting = length(window)*mean(window lt vhalf)*step
  if waiting gt worst
    let worst = waiting
  end
  let trial = trial + 1
end

* supply current over the second frame
let first = floor(250e-9/step)
let last = floor(500e-9/step)
let current = i(vsupply)[$&first,$&last]
let supply_ua = -1e6*mean(current)
let wrong_decisions = wrong
let decision_ns = 1e9*worst
print wrong_decisions decision_ns supply_ua
.endc
.end
