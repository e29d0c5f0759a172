# Seven digits in the array bench

## Symptom

The first version of `benches/array.sp` printed a ratio error of 0.133% on the schematic array at tt, where every unit is the same and the answer is 0.

## Cause

The bench integrates the top plate's current on a 1 pF capacitor with a 1e15 Ohm leak. At the operating point about 1 pA flows through the top-plate source, so the integrator sat at 977 V, and a step of c1 moved it by only 0.031 V. A `meas` result keeps seven significant digits, so each charge was read to 0.1 fC, which is 0.3% of the c1 charge.

## Fix

The bench subtracts the integrator's value at time zero, and measures each window from its own start, so the measured voltages are the charges themselves. It also takes off the steady drift, at the rate seen before the first step. On the schematic the error is now 0 at tt and under 1.5e-5% at ss_cold and ff_hot. Two hand checks at tt gave the expected figures to every printed digit: c1 drawn 5.1 um wide (-1.940703569%) and 1 fF added from f1 to the top plate (0.081592689%).
