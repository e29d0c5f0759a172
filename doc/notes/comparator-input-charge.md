# Comparator input charge at large top-plate differences

The model used to take the comparator's input as a fixed capacitance on each top plate, input_ff of `benches/comparator_noise.sp` (44.4 fF at tt, an AC figure at balance). On the parked circuit the top_agreement row then read 1.05 LSB at tt. In the first trial of ramp frame 3 the top plates stand 0.119 V apart, and the transistors read 0.737 mV below the model there. Trial 2 (about 0.06 V) was 0.13 LSB off, and trials 3 to 10 agreed within 0.04 LSB. The sampled charge was therefore right, and the model missed something that grows quickly with the top-plate difference.

## Cause

The first preamplifier's input pair has a cross-coupled cap_cmim from each input to the opposite output, which cancels the Miller charge of its gate-drain overlap. Near balance the outputs follow the input with the stage's gain, and the cancellation holds. At a large difference the pair steers its whole tail to one side, the outputs stop following, and the charge that each input takes no longer grows as its small-signal capacitance says. We measured it with `benches/comparator_charge.sp`, which steps the differential input of the comparator and the two open top switches from 0 to 0.4 V around vcm and integrates both input currents. The charge beyond the small-signal slope, P less N, at tt:

| Difference (V) | 0.06 | 0.12 | 0.20 | 0.40 |
|---|---|---|---|---|
| Excess charge (fC) | 0.259 | 2.120 | 7.872 | 23.906 |

The small-signal slope in the same run is 55.2 fF. At ss_cold the slope is 33.5 fF and the excess 2.61 fC at 0.12 V. Two probe runs of the deck, with the circuit changed in a scratch copy (build/probe-cin, not committed), located it. Without the top switches the slope is 44.3 fF, the AC figure of comparator_noise, and the excess is unchanged to 0.004 fC, so the switches add only their linear 10.9 fF. Without the preamplifier's two cross-coupled capacitors the slope is 199 fF and the excess turns negative (-3.13 fC at 0.12 V), because the Miller charge is then the part that falls away at large differences.

An excess of 2.12 fC at 0.12 V, over the side's whole capacitance of about 2.8 pF, is 0.76 mV of top-plate difference, the size and sign that the ramp showed in trial 1. At 0.06 V it is 0.09 mV, which is trial 2.

## Fix

The circuit is left as it is. The excess vanishes near balance (0.001 fC at 10 mV), so it moves no decision, and it depends only on the present difference, so no charge is left behind for the later trials. The model now takes the excess from `benches/comparator_charge.sp` at each corner, as a table every 10 mV up to 0.4 V, and solves the top plates with it (doc/notes/model.md). The linear part is still input_ff and the array's own top capacitance.
