* ramp: six ramp conversions of hingeref_sar on transistors, logic as RTL in d_cosim

.include spice/comparator.spice
.include spice/reference.spice
.include spice/sar_logic_cosim.spice
.include spice/hingeref_sar.spice

* The logic starts at the end of its start-up hold (benches/sar_logic_started.sv)
.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_logic_started.vvp"]

.option method=gear reltol=1e-4
* The bootstrap capacitors float while the switches track at reset, so every node gets
* 1 TOhm to ground to give the operating point a path (tau of seconds on these nodes).
.option rshunt=1e12

* High phase of the clock, as a share of its period
.param duty=0.5
.include benches/converter_harness.inc

* Ramp: frame 0 warms up at mid-scale, frames 1 to 6 are scored. Each scored input sits
* half an LSB above the edge of its last trial, so a trial error of half an LSB moves a code.
.param vd0=0
.param vd1={129.5*lsb-0.8}
.param vd2={257.5*lsb-0.8}
.param vd3={341.5*lsb-0.8}
.param vd4={513.5*lsb-0.8}
.param vd5={682.5*lsb-0.8}
.param vd6={769.5*lsb-0.8}

* Each new value arrives during the previous frame's trials
.param tc1={tsample0+1*tframe-160n}
.param tc2={tsample0+2*tframe-160n}
.param tc3={tsample0+3*tframe-160n}
.param tc4={tsample0+4*tframe-160n}
.param tc5={tsample0+5*tframe-160n}
.param tc6={tsample0+6*tframe-160n}

* Input, 50 Ohm a side with 2 ns steps
vinp_src vinp_src 0 pwl(0 {vcmi+vd0/2}
+ {tc1} {vcmi+vd0/2} {tc1+tstep} {vcmi+vd1/2}
+ {tc2} {vcmi+vd1/2} {tc2+tstep} {vcmi+vd2/2}
+ {tc3} {vcmi+vd2/2} {tc3+tstep} {vcmi+vd3/2}
+ {tc4} {vcmi+vd3/2} {tc4+tstep} {vcmi+vd4/2}
+ {tc5} {vcmi+vd4/2} {tc5+tstep} {vcmi+vd5/2}
+ {tc6} {vcmi+vd5/2} {tc6+tstep} {vcmi+vd6/2})
vinn_src vinn_src 0 pwl(0 {vcmi-vd0/2}
+ {tc1} {vcmi-vd0/2} {tc1+tstep} {vcmi-vd1/2}
+ {tc2} {vcmi-vd1/2} {tc2+tstep} {vcmi-vd2/2}
+ {tc3} {vcmi-vd2/2} {tc3+tstep} {vcmi-vd3/2}
+ {tc4} {vcmi-vd3/2} {tc4+tstep} {vcmi-vd4/2}
+ {tc5} {vcmi-vd4/2} {tc5+tstep} {vcmi-vd5/2}
+ {tc6} {vcmi-vd5/2} {tc6+tstep} {vcmi-vd6/2})

.save v(vinp) v(vinn) v(vrefp) v(vrefn) v(xdut.sample) v(valid)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
* A 200 ps print step lets ngspice take long steps between the edges, which stay
* breakpoints. It gave the same codes as 20 ps in half the time.
tran 200p 1750n

* One line a scored frame: the input at its sampling instant, then the code while valid
echo "* frame input_v code valid" > ramp_samples.txt
let half = supply/2
let vdiff = v(vinp) - v(vinn)
foreach frame 1 2 3 4 5 6
  let falls = $frame + 1
  meas tran tsample$frame when v(xdut.sample)=$&half fall=$&falls
  let sampled = tsample$frame
  meas tran vin$frame find vdiff at=$&sampled
  let tread = sampled + 10*15.625e-9 + 7.8e-9
  meas tran valid$frame find v(valid) at=$&tread
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran level$frame$bit find v(code$bit) at=$&tread
    let level = level$frame$bit
    let code = code + (level gt half) * 2^$bit
  end
  let vin = vin$frame
  let valid_level = valid$frame gt half
  echo "$frame $&vin $&code $&valid_level" >> ramp_samples.txt
end

* Gain error of the on-chip reference span against the bench, from the 10 Ohm lines
let span = v(vrefp) - v(vrefn)
meas tran span_mean avg span from=$&tsample1 to=$&tsample6
let gain_error_pct = 100*(span_mean/(vrefp_bench - vrefn_bench) - 1)
print gain_error_pct
.endc
.end
