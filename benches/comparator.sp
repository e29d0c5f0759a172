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
xreference vdd 0 vrefp vrefn vbn vbp vcm vfp vfn vfm reference

* clock and frame controls, each behind 200 Ohm
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 200
vsample sample_src 0 pwl(0 {vdd} {5*period+edge} {vdd} {5*period+2*edge} 0
+ {15*period+edge} 0 {15*period+2*edge} {vdd} {21*period+edge} {vdd} {21*period+2*edge} 0)
rsample sample_src sample 200
ven comp_en_src 0 pwl(0 0 {5*period+edge} 0 {5*period+2*edge} {vdd}
+ {15*period+edge} {vdd} {15*period+2*edge} 0 {21*period+edge} 0 {21*period+2*edge} {vdd}
+ {31*period+edge} {vdd} {31*period+2*edge} 0)
ren comp_en_src comp_en 200

* Inputs on low_p and high_n of the arrays, through 100 Ohm. The trials of the first frame
* put about +200, -0.2, +0.2, -5, +5, -100, +0.2, +100, -0.2 and +0.73 mV between the top
* plates, and the second frame the same with the signs swapped. Every small input follows a
* large one of the other sign. Each input is set 0.2 ns after its rising edge, except the first
* of a frame, which starts 1 ns after the top switches open, as in the converter, where the
* drivers take the bottom plates only after the bootstrapped switches have let go.
vstim_p low_p_src vrefn pwl(0n 0 79.3n 0 79.4n 0.444444 93.95n 0.444444 94.05n -0.0004444
+ 109.6n -0.0004444 109.7n 0.0004444 125.2n 0.0004444 125.3n -0.0111111 140.8n -0.0111111
+ 140.9n 0.0111111 156.4n 0.0111111 156.5n -0.222222 172.1n -0.222222 172.2n 0.0004444
+ 187.7n 0.0004444 187.8n 0.222222 203.3n 0.222222 203.4n -0.0004444 218.9n -0.0004444
+ 219n 0.0016222 234.6n 0.0016222 234.7n 0 329.3n 0 329.4n -0.444444 343.9n -0.444444
+ 344.1n 0.0004444 359.6n 0.0004444 359.7n -0.0004444 375.2n -0.0004444 375.3n 0.0111111
+ 390.8n 0.0111111 390.9n -0.0111111 406.4n -0.0111111 406.6n 0.222222 422.1n 0.222222
+ 422.2n -0.0004444 437.7n -0.0004444 437.8n -0.222222 453.3n -0.222222 453.4n 0.0004444
+ 468.9n 0.0004444 469n -0.0016222 484.6n -0.0016222 484.7n 0)
vstim_n high_n_src vrefp pwl(0n 0 79.3n 0 79.4n -0.444444 93.95n -0.444444
+ 94.05n 0.0004444 109.6n 0.0004444 109.7n -0.0004444 125.2n -0.0004444 125.3n 0.0111111
+ 140.8n 0.0111111 140.9n -0.0111111 156.4n -0.0111111 156.5n 0.222222 172.1n 0.222222
+ 172.2n -0.0004444 187.7n -0.0004444 187.8n -0.222222 203.3n -0.222222 203.4n 0.0004444
+ 218.9n 0.0004444 219n -0.0016222 234.6n -0.0016222 234.7n 0 329.3n 0 329.4n 0.444444
+ 343.9n 0.444444 344.1n -0.0004444 359.6n -0.0004444 359.7n 0.0004444 375.2n 0.0004444
+ 375.3n -0.0111111 390.8n -0.0111111 390.9n 0.0111111 406.4n 0.0111111 406.6n -0.222222
+ 422.1n -0.222222 422.2n 0.0004444 437.7n 0.0004444 437.8n 0.222222 453.3n 0.222222
+ 453.4n -0.0004444 468.9n -0.0004444 469n 0.0016222 484.6n 0.0016222 484.7n 0)
rstim_p low_p_src low_p 100
rstim_n high_n_src high_n 100

.include benches/comparator_arrays.inc

* top switches to vcm while sample is high
xtop_p vdd 0 sample top_p vcm top_switch
xtop_n vdd 0 sample top_n vcm top_switch

* comparator offset, +5 mV in the first frame and -5 mV in the second
vinject inp top_p pwl(0 5m 234.6n 5m 234.7n -5m)

* the comparator's own supply current
vdut vdd dut_vdd 0
xdut dut_vdd 0 inp top_n clk comp_en sample vcm vbn vbp dec comparator

* Defined starting state for the operating point: the bias running and the SR latch holding
* a 0, so the solver need not choose a state of either bistable loop itself.
.nodeset v(vbn)=0.45 v(vbp)={vdd-0.6} v(xdut.xsr.q)=0 v(xdut.xsr.qb)={vdd}

* logic register that takes each decision at the next rising edge
vlogic logic_vdd 0 {vdd}
xregister decision decision_n clk dec logic_vdd logic_vdd 0 sg13g2_dfrbp_1

.save v(dec) v(decision) v(vdd) v(xdut.sap) v(xdut.san) i(vsupply) i(vdut)
.save v(top_p) v(top_n) v(vcm) v(xtop_p.gate) v(xtop_n.gate)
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

* A PMOS top switch counts as off once its source-gate voltage is 0.2 V or less. Each frame's
* first input must come after that, or the switch takes part of it to vcm.
compose opening values 78.225e-9 328.225e-9
compose first_input values 79.3e-9 329.3e-9
let on_p = (v(vcm) - v(xtop_p.gate)) gt 0.2
let on_n = (v(vcm) - v(xtop_n.gate)) gt 0.2
let slowest = 0
let frame = 0
while frame < 2
  let index = floor(opening[$&frame]/step)
  let stop = floor(first_input[$&frame]/step)
  while (on_p[$&index] + on_n[$&index]) gt 0
    let index = index + 1
    if index gt stop
      echo "Error: a top switch is still on when the first input of frame $&frame arrives"
      break
    end
  end
  let off = index*step - opening[$&frame]
  if off gt slowest
    let slowest = off
  end
  let frame = frame + 1
end

* Top-plate difference left after each frame's first trial, from the ±5 mV trials (4 and 5),
* whose inputs cancel
let difference = v(top_p) - v(top_n)
let residue = 0
let frame = 0
while frame < 2
  let cycle = 8 + 16*frame
  let fourth = floor((cycle + 0.5)*15.625e-9/step)
  let fifth = floor((cycle + 1.5)*15.625e-9/step)
  let left = abs(difference[$&fourth] + difference[$&fifth])/2
  if left gt residue
    let residue = left
  end
  let frame = frame + 1
end

* supply current over the second frame, of the bench and of the comparator alone
let first = floor(250e-9/step)
let last = floor(500e-9/step)
let current = i(vsupply)[$&first,$&last]
let supply_ua = -1e6*mean(current)
let current = i(vdut)[$&first,$&last]
let comparator_ua = 1e6*mean(current)
let wrong_decisions = wrong
let decision_ns = 1e9*worst
let switch_off_ns = 1e9*slowest
let plate_residue_uv = 1e6*residue
print wrong_decisions decision_ns supply_ua comparator_ua switch_off_ns plate_residue_uv
.endc
.end
