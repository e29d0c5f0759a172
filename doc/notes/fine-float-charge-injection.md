# Charge left on the floating fine plates

## Symptom

The first version of the floating fine array let go of the fine bottom plates at the sampling edge, right after the top switch. In the sampling bench at tt (schematic) every coarse trial then read 1.16 LSB low, while the fine trials read 0.24 LSB low. The final conversion was right, but the coarse trials decide against an offset that the fine trials do not see, which is a code error next to every 32nd code.

## Cause

Top-plate charge is conserved, so the final level does not depend on what the floating plates hold. The coarse trials do: they compare against the charge captured on the floating plates, while the fine trials compare against the driven taps. Two things spoilt the capture.

- The transmission gates leave part of their channel charge on the plate they let go of. The P array floats from vfn and the N array from vfp, 25 mV apart, so the channel charges differ by the gate capacitance of the whole array (about 650 fF of oxide capacitance) times 25 mV. Floated 2 ns before the sampling edge with no compensation, the coarse trials read 0.07 LSB low and the fine trials 2.2 LSB high, so this alone is about 2.3 LSB.
- At the sampling edge the top plates are not quiet. When the bootstrapped switches open, their gates pull the coarse bottom plates and with them both top plates about 0.15 V down, and through the still connected fine arrays vfp and vfn dip by about 100 mV. The gates were turning off during that dip.

## Fix

The fine arrays now float one cycle before the sampling edge (the rising edge of cycle 4), while the top switch still holds the top plates at vcm and the reference is settled. Each group carries an NMOS and a PMOS dummy with both terminals on the plate, switched on a gate delay after the transmission gates are off, so that they take back the charge the gates left behind together with its 25 mV dependence. With the capture before the sampling edge, what is left of it moves the fine trials and not the coarse ones.

On the schematic array, in runs of the sampling bench at tt with the early float, the first fine trial read 2.3 LSB high without dummies, and 0.24, 0.01 and -0.22 LSB off with dummies of 0.5, 0.56 and 0.62 of the gate width, while the coarse trials stayed within 0.05 LSB. The extracted array has about 191 fF more on the fine nets, and there the dummies of 9/16 left `float_offset_lsb` at +0.15 to +0.36 LSB. They are now 10/16 of the gate width, which gives -0.10 to +0.06 LSB over the corners on the extracted array (`fine-array-float.md`).

## Charge left on the taps

With the extracted array, fine_settle missed its row at ff_hot (0.161 LSB). The span was 0.25 mV high at the latch instant after the reconnection whether the top plates stood a coarse unit above or below their level at the float, and it went on rising to 0.6 mV 12 ns later. The common mode of vfp and vfn fell by 113 mV when the arrays floated and rose by 32 mV when they reconnected (ff_hot, the deck of `--out build/run-base-ff`, extracted array).

Only part of a gate's channel charge goes to the plate when it opens, and the rest goes to the tap it was on. The plate dummies take back the first part. Nothing took back the second, and at the reconnection the gates drew it from the taps again. The two buffers take such a common-mode step back at different rates, so it shows up in the span. It is largest at ff_hot, where the gates are driven hardest. In ngspice runs on copies of that deck (`runs/attempts/fine_settle-3.md`), ideal followers in place of the buffers brought the residue to 0.013 LSB, while plate dummies of 11/16 (capture offset near zero) left it at 0.163. The charge on the taps sets it, and the buffers turn it into a span error.

Each driver now has an NMOS and a PMOS dummy of 3/32 of the array's switch width on vfp_run and on vfn_run. The P array floats from vfn and the N array from vfp, so between them the taps get back what the gates leave. All dummy gates come from a NOR of `fine_en` and its copy two stages later, so the dummies turn on after the gates are off and turn off one stage after `fine_en` rises, before the NMOS gates conduct again. With that, fine_settle at ff_hot reads 0.085 LSB (`--out build/run-t3`, extracted array). With 2 um switch units and tap dummies of 5/32 (`--out build/run-t1`), ff_hot read 0.045 LSB but ss_hot rose to 0.121, because at the slow corners the common-mode step had partly cancelled the first fine trial's own residue (`runs/attempts/fine_settle-3.md`).

With the tap dummies in place, the 2 um switch units missed the fine_tau row at ss_cold: 534 ps in run-t1 and 619 ps in run-t2, against 500 ps (extracted array, `runs/attempts/fine_settle-3.md`). The 281 ps read before the tap dummies was most likely measured on a recovery shaped by the common-mode kick, which no longer happens. The units were widened to 3 um, and run-t3 reads 222 ps at ss_cold.
