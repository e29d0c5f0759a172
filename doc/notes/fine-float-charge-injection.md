# Charge left on the floating fine plates

## Symptom

The first version of the floating fine array let go of the fine bottom plates at the sampling edge, right after the top switch. In the sampling bench at tt (schematic) every coarse trial then read 1.16 LSB low, while the fine trials read 0.24 LSB low. The final conversion was right, but the coarse trials decide against an offset that the fine trials do not see, which is a code error next to every 32nd code.

## Cause

Top-plate charge is conserved, so the final level does not depend on what the floating plates hold. The coarse trials do: they compare against the charge captured on the floating plates, while the fine trials compare against the driven taps. Two things spoilt the capture.

- The transmission gates leave part of their channel charge on the plate they let go of. The P array floats from vfn and the N array from vfp, 25 mV apart, so the channel charges differ by the gate capacitance of the whole array (about 650 fF of oxide capacitance) times 25 mV. Floated 2 ns before the sampling edge with no compensation, the coarse trials read 0.07 LSB low and the fine trials 2.2 LSB high, so this alone is about 2.3 LSB.
- At the sampling edge the top plates are not quiet. When the bootstrapped switches open, their gates pull the coarse bottom plates and with them both top plates about 0.15 V down, and through the still connected fine arrays vfp and vfn dip by about 100 mV. The gates were turning off during that dip.

## Fix

The fine arrays now float one cycle before the sampling edge (the rising edge of cycle 4), while the top switch still holds the top plates at vcm and the reference is settled. Each group carries an NMOS and a PMOS dummy of 9/16 of its gate width, with both terminals on the plate, switched on a gate delay after the transmission gates are off, so that they take back the charge the gates left behind together with its 25 mV dependence. With the capture before the sampling edge, what is left of it moves the fine trials and not the coarse ones.

In runs of the sampling bench at tt with the early float, the first fine trial read 2.3 LSB high without dummies, and 0.24, 0.01 and -0.22 LSB off with dummies of 0.5, 0.56 and 0.62 of the gate width, while the coarse trials stayed within 0.05 LSB. The remaining offset of the fine trials against the coarse ones over the corners is in `fine-array-float.md`.
