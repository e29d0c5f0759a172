# Floating fine array

The fine bottom plates float through the coarse trials. With the arrays connected, every coarse step pushed about 1.2 pF times the top-plate step into vfn (P array) and vfp (N array), and part of that kick recovered only at the pace of the reference buffers, so the span was still 0.13 to 0.33 LSB off at the latch instant (see `fine-reference-kick.md`). A floating plate holds its charge, so a coarse step only carries it along with the top plate and the reference sees nothing. The reference sees the fine arrays again only when they reconnect at the first fine trial, and by then the top plates are within about one coarse unit of their sampled level.

## Operation

fine_driver has a third state: with `en` low, both gates of every transmission gate are held off. sar_logic drives `fine_en` as follows.

| Cycles | fine_en | Fine bottom plates |
|---|---|---|
| 15, 0 to 3 | 1 | start state (vfn on P, vfp on N), top plates held at vcm |
| 4 | 0 | float at the start state, top plates still held |
| 5 to 9 | 0 | float through sampling and the five coarse trials |
| 10 to 14 | 1 | driven again, group 16 at its trial level from cycle 10 on |

The arrays float one cycle before the sampling edge, while the top switch still holds the top plates and the reference is settled. Letting go at the sampling edge itself caught the top-plate dip of the bootstrapped switches and left the coarse trials 1.16 LSB off (see `fine-float-charge-injection.md`). Each group carries NMOS and PMOS dummies of 9/16 of its gate width that switch on a gate delay after the transmission gates are off, to take back the channel charge the gates leave on the plate.

Top-plate charge is conserved, so the final level does not depend on the floating charge, and the fine trials see exactly the array they saw before. The coarse trials see a larger attenuation, because the floating array only loads the top plate in series with its own parasitic capacitance. The sign is the same, so the logic is unchanged apart from `fine_en`. In test mode the frames are ordinary conversions for now, and they float the same way. The ratio frames A and B, once built, must keep the fine arrays driven.

## What it costs

- The coarse trials no longer see the fine reference, but they see the charge captured at the float. What the dummies leave of it shifts the fine trials against the coarse ones, and that is a code error next to every 32nd code. The sampling bench prints it as `float_offset_lsb` (table below), at most 0.14 LSB.
- Attenuation in the coarse trials rises from about 0.44 to 0.63 to 0.68, so a full-scale input moves each top plate about 0.27 V in the first trial instead of about 0.19 V. At ss_cold the top plate goes 12 mV above the 1.08 V supply. That forward-biases the drain of the top switch into its n-well by 12 mV and leaves its channel 12 mV past off against a threshold near 0.45 V, so neither conducts anything that counts in 80 ns. Once cdac drops its own 150 fF of wiring estimate (the benches add 150 fF a side on top of it for now), the attenuation rises by about 9% and the excursion by about 25 mV, to about 35 mV above the supply at ss_cold, which is still far from conduction. The comparator input sees ±0.27 V a side in the first trial.
- The floating plates swing with the top plates, between 0.29 and 0.84 V over the corners, so every transmission gate stays off and no junction comes near forward bias.
- The capture samples kT/C noise on the floating plates, which the fine trials see and the coarse ones do not. By hand, that is about 90 uV rms referred to the input at 85 C (the 33 fine units on each side, 1.25 pF), against the 606 uV of the noise budget. This is an estimate; ngspice has no transient noise here.
- Each group gains two NANDs, an inverter and two dummies, and the driver has a four-inverter chain for the dummy gates. The power bench at tt read 0.686 mW at that point, before the reference buffers were folded (the converter now reads 0.810 mW, see the README).

## Results

Schematic runs, with the real bias, reference and fine_driver. fine_settle is `signoff sim signoff/hingeref_sar.toml fine_settle --corner tt,ss_cold,ss_hot,ff_hot -j 2`, and sampling the same with `sampling`.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fine_settle residue_lsb (row, at most 0.1) | 0.037 | 0.044 | 0.090 | 0.046 |
| of which, coarse steps with the arrays floating (LSB) | 0.037 | 0.020 | 0.012 | 0.046 |
| of which, reconnection with the first fine trial (LSB) | 0.011 | 0.044 | 0.090 | 0.037 |
| sampling fine_tau_ps (row, at most 500) | 66.6 | 243 | 178 | 47.7 |
| sampling float_offset_lsb | -0.130 | -0.137 | -0.098 | +0.089 |
| sampling trial5_error_lsb (last coarse trial) | -0.007 | -0.021 | -0.015 | +0.027 |
| sampling trial6_error_lsb (first fine trial) | -0.137 | -0.158 | -0.113 | +0.117 |
| sampling attenuation in the coarse trials | 0.653 | 0.682 | 0.677 | 0.630 |
| sampling top_high_v at full scale | 1.067 | 1.091 | 1.088 | 1.070 |

The old fine_settle bench, with the arrays connected through a coarse step, read 0.13, 0.28, 0.33 and 0.079 LSB. The largest part now is the reconnection at ss_hot, where the buffers are slowest. The sampling bench scores the first fine trial against the settled references, so its trial 6 error carries the reconnection and the capture together. The coarse trial errors far from the threshold (trials 1 and 2, up to -0.23 LSB at ss_cold) come from the linear attenuation that the bench fits, because the parasitic capacitance of the floating plates is not linear. At the threshold the floating plates are back at their captured level, so the decision does not see it, and trial 5, which is 0.65 LSB from its threshold, reads within 0.03 LSB.

Before the array was drawn and the buffers folded, the ramp bench at tt (`signoff sim signoff/hingeref_sar.toml ramp --corner tt -j 1`) converted 128, 256, 341, 513, 682 and 769 against the expected 129, 257, 341, 513, 682 and 769, an error of 1 LSB, which meets both ramp rows at tt. The first cut gave 257 for the second point.

## With the drawn array and the new reference

The table above was made before the array was drawn and before the buffers were folded. With the extracted array, the replica-biased buffers and every wire estimate in place, the same benches (`signoff sim signoff/hingeref_sar.toml fine_settle sampling --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-fs`) give:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fine_settle residue_lsb (row, at most 0.1) | 0.064 | 0.059 | 0.097 | 0.161 |
| sampling float_offset_lsb | +0.186 | +0.147 | +0.222 | +0.361 |
| sampling fine_tau_ps (row, at most 500) | 73.9 | 280.7 | 211.1 | 53.4 |

The capture offset changed sign and grew. The dummies were sized at 9/16 on the schematic array, while the extracted fine nets carry about 191 fF more to ground (doc/notes/cdac-layout.md), so the share of channel charge that stays on a plate is different. At ff_hot the ramp bench converted the three inputs below mid-scale one code low (128, 256 and 340 against 129, 257 and 341), which is this offset on top of the reference gain error. At tt, ss_cold and ss_hot the ramp bench now converts all six inputs exactly (`signoff sim signoff/hingeref_sar.toml ramp --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/run-ramp2`). The dummy ratio has not been set again on the extracted array yet, and fine_settle misses its row at ff_hot (runs/attempts/fine_settle-2.md).
