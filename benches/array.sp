* array: charge of the whole fine array against 32 coarse LSB units, top plate held

* Step timing: c1 moves first, then all six fine groups together
.param trise=1n
.param tc1=10n
.param tfine=30n
.csparam before_c1={tc1-1n}
.csparam after_c1={tfine-1n}
.csparam after_fine={tfine+19n}

* Top plate held at the common mode, its current integrated on cmeter
vhold top 0 {(vrefp + vrefn) / 2}
fmeter 0 charge vhold 1
cmeter charge 0 1p
rmeter charge 0 1e15

* Stepped bottom plates, 10 Ohm each
vc1 c1_source 0 pwl(0 {vrefn} {tc1} {vrefn} {tc1+trise} {vrefp})
rc1 c1_source c1 10
vfine fine_source 0 pwl(0 {vrefn} {tfine} {vrefn} {tfine+trise} {vrefp})
rf16 fine_source f16 10
rf8 fine_source f8 10
rf4 fine_source f4 10
rf2 fine_source f2 10
rf1 fine_source f1 10
rft fine_source ft 10

* Every other bottom plate held at vrefn
vheld held_source 0 {vrefn}
rc16 held_source c16 10
rc8 held_source c8 10
rc4 held_source c4 10
rc2 held_source c2 10
rct held_source ct 10

xarray top c16 c8 c4 c2 c1 ct f16 f8 f4 f2 f1 ft 0 cdac

.control
save charge
tran 0.1n 50n

* cmeter takes the top plate's current through the same integration
* formula as the array, so 1 V on it is exactly 1 pC. A steady current of
* about a picoampere flows even between the steps, so the drift seen before
* the first step is taken off at its own rate. Measures keep only seven
* digits, so each window starts from zero.
let moved = v(charge) - v(charge)[0]
meas tran drift find moved at=$&before_c1
let rate = drift / $&before_c1
let moved_c1 = moved - drift - rate * (time - $&before_c1)
meas tran q_c1 find moved_c1 at=$&after_c1
let moved_fine = moved_c1 - q_c1
meas tran q_fine find moved_fine at=$&after_fine
let c1_fc = 1000 * q_c1
let fine_fc = 1000 * q_fine
if c1_fc le 0 | fine_fc le 0
  echo Error: no charge reached the top plate
end
let ratio_error = 100 * (fine_fc / (32 * c1_fc) - 1)
echo "c1_charge_fc = $&c1_fc"
echo "fine_charge_fc = $&fine_fc"
echo "ratio_error_pct = $&ratio_error"
.endc
.end
