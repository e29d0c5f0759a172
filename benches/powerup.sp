* powerup: first conversions of hingeref_sar after the supply comes up, on transistors
.include spice/comparator.spice
.include spice/reference.spice
.include spice/sar_logic_cosim.spice
.include spice/hingeref_sar.spice
.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sar_logic.vvp"]
.option method=gear reltol=1e-4
.option rshunt=1e12
.param duty=0.5
.include benches/converter_harness.inc

* Supply from zero in 100 ns with the bench reference present, and reset released just as
* the supply arrives, the earliest that a user can release it. The product's logic runs its
* whole start-up hold.
.param supply_ramp=100n
.param trst=100n
.param thold={12*tframe}
.csparam hold_frames=12

* One input whose fine code is 31, where a span error shows most: code 543
.param vd0={543.5*lsb-0.8}
vinp_src vinp_src 0 {vcmi+vd0/2}
vinn_src vinn_src 0 {vcmi-vd0/2}

.save v(vinp) v(vinn) v(vdd) v(xdut.sample) v(valid) v(xdut.vfp) v(xdut.vfn)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.control
let run_end = hold_time + 150n + 3*250n
tran 200p $&run_end

* The hold frames sample too, so the first conversion samples at the 13th fall of sample.
* Valid must stay low through the hold, up to that instant.
let half = supply/2
let first_fall = hold_frames + 1
meas tran tfirst when v(xdut.sample)=$&half fall=$&first_fall
meas tran valid_in_hold_v max v(valid) from=0 to=$&tfirst

* Three frames after the hold, scored as in the ramp bench, with the fine span at each
echo "* frame input_v code valid" > ramp_samples.txt
let vdiff = v(vinp) - v(vinn)
let fine_span = v(xdut.vfp) - v(xdut.vfn)
foreach frame 1 2 3
  let falls = hold_frames + $frame
  meas tran tsample$frame when v(xdut.sample)=$&half fall=$&falls
  let sampled = tsample$frame
  meas tran vin$frame find vdiff at=$&sampled
  let tread = sampled + 10*15.625e-9 + 7.8e-9
  meas tran valid$frame find v(valid) at=$&tread
  meas tran fine_span_mv$frame find fine_span at=$&tread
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
let first_span_mv = 1000*fine_span_mv1
print first_span_mv
.endc
.end
