# Floating fine array

This scheme has been replaced: the fine arrays now rest on vfm through the coarse trials (`fine-array-park.md`), because floating gave the coarse and fine trials different attenuations. The note is kept for the record of the floating design.

The fine bottom plates float through the coarse trials. With the arrays connected, every coarse step pushed about 1.2 pF times the top-plate step into vfn (P array) and vfp (N array), and part of that kick recovered only at the pace of the reference buffers, so the span was still 0.13 to 0.33 LSB off at the latch instant (see `fine-reference-kick.md`). A floating plate holds its charge, so a coarse step only carries it along with the top plate and the reference sees nothing. The reference sees the fine arrays again only when they reconnect at the first fine trial, and by then the top plates are within about one coarse unit of their sampled level.

## Operation

fine_driver has a third state: with `en` low, both gates of every transmission gate are held off. sar_logic drives `fine_en` as follows.

| Cycles | fine_en | Fine bottom plates |
|---|---|---|
| 15, 0 to 3 | 1 | start state (vfn on P, vfp on N), top plates held at vcm |
| 4 | 0 | float at the start state, top plates still held |
| 5 to 9 | 0 | float through sampling and the five coarse trials |
| 10 to 14 | 1 | driven again, group 16 at its trial level from cycle 10 on |

The arrays float one cycle before the sampling edge, while the top switch still holds the top plates and the reference is settled. Letting go at the sampling edge itself caught the top-plate dip of the bootstrapped switches and left the coarse trials 1.16 LSB off (see `fine-float-charge-injection.md`). Two sets of dummies take back the channel charge that the transmission gates leave behind when they open. Each group carries an NMOS and a PMOS dummy of 10/16 of its gate width on its plate, and each driver carries an NMOS and a PMOS dummy of 3/32 of the whole array's switch width on vfp_run and on vfn_run. All of them turn on a gate delay after the transmission gates are off and turn off one stage after `fine_en` rises, before the NMOS gates conduct again.

Top-plate charge is conserved, so the final level does not depend on the floating charge, and the fine trials see exactly the array they saw before. The coarse trials see a larger attenuation, because the floating array only loads the top plate in series with its own parasitic capacitance. The sign is the same, so the logic is unchanged apart from `fine_en`. In test mode the frames are ordinary conversions for now, and they float the same way. The ratio frames A and B, once built, must keep the fine arrays driven.

## What it costs

- The coarse trials no longer see the fine reference, but they see the charge captured at the float. What the dummies leave of it shifts the fine trials against the coarse ones, and that is a code error next to every 32nd code. The sampling bench prints it as `float_offset_lsb`, within ±0.10 LSB on the extracted array (table below).
- Attenuation in the coarse trials rises from about 0.44 to 0.61 to 0.65, so a full-scale input moves each top plate about 0.26 V in the first trial instead of about 0.19 V. At ss_cold the top plate reaches 1.077 V, 2 mV below the 1.08 V supply, so the top switch's drain stays off its n-well. The comparator input sees about ±0.26 V a side in the first trial.
- The floating plates swing with the top plates, between 0.35 and 0.78 V over the corners, so every transmission gate stays off and no junction comes near forward bias.
- The capture samples kT/C noise on the floating plates, which the fine trials see and the coarse ones do not. By hand, that is about 90 uV rms referred to the input at 85 C (the 33 fine units on each side, 1.25 pF), against the 606 uV of the noise budget. This is an estimate; ngspice has no transient noise here.
- Each group gains two NANDs, an inverter and two dummies, and the driver has two inverters, a NOR and an inverter for the dummy gates and four tap dummies. With the tap dummies and the 3 um switch units the power bench at tt reads 0.814 mW against 0.810 mW before, and converts 341 and 682 exactly (`signoff sim signoff/hingeref_sar.toml power --corner tt -j 1 --out build/run-power-fd`, extracted array).

## Results

Every figure here is from the extracted array, with the real bias, reference and fine_driver, run as `signoff sim signoff/hingeref_sar.toml fine_settle sampling --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-t3` on commit bd0f442.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| fine_settle residue_lsb (row, at most 0.1) | 0.051 | 0.095 | **0.139** | 0.085 |
| of which, coarse steps with the arrays floating (LSB) | 0.051 | 0.032 | 0.049 | 0.068 |
| of which, reconnection with the first fine trial (LSB) | 0.004 | 0.095 | 0.139 | 0.085 |
| sampling fine_tau_ps (row, at most 500) | 79.2 | 222.0 | 199.3 | 55.2 |
| sampling float_offset_lsb | -0.102 | +0.020 | +0.059 | -0.095 |
| sampling attenuation in the coarse trials | 0.627 | 0.652 | 0.648 | 0.607 |
| sampling top_high_v at full scale | 1.056 | 1.077 | 1.075 | 1.061 |

fine_settle still misses its row at ss_hot. What is left there is the first fine trial itself: group 16 moves 25 mV on both sides, the span dips by about 5 mV, and vfp and vfn recover through ladder_fine and the 2 pF across them with about 1.6 ns even with ideal buffers and about 2 ns with the real ones. With the reconnection moved one cycle earlier, that step alone left 0.092 LSB at ss_hot and 0.010 at ff_hot. The runs that separate it are in `runs/attempts/fine_settle-3.md`. Note that at the first fine trial itself the span does not move the decision, because 16 units of each side sit on each tap. A span error counts fully only in a trial with all fine bits clear or set, which is why the bench refers it to the input with the worst-case weight of 16.

With this driver the ramp bench converts all six inputs exactly at every corner (129, 257, 341, 513, 682 and 769), whole converter on transistors with the extracted array. The runs were `signoff sim signoff/hingeref_sar.toml ramp --corner ff_hot -j 1 --out build/run-ramp-ff` and the same with `--corner tt,ss_cold,ss_hot -j 2 --out build/run-ramp-rest`, and they printed a reference gain error of -0.086, -0.082, -0.081 and -0.091% at tt, ss_cold, ss_hot and ff_hot.

The float offset is the charge that the plate dummies leave on the floating plates, and it now stays within ±0.10 LSB. Its spread over the corners most likely comes from the share of the gates' channel charge that goes to the plate, which moves with the gate edge against the switch's own time constant.

## With the faster reference

The reference start-up design (`refbuf-startup.md`) came in after the runs above. On the merged circuits of commit 7e4f783 (`signoff sim signoff/hingeref_sar.toml fine_settle sampling startup refbuf_startup --corner tt,ss_cold,ss_hot,ff_hot -j 3 --out build/run-m-blocks`, extracted array), fine_settle reads 0.054, 0.112, 0.151 and 0.066 LSB, float_offset_lsb +0.028, +0.116, +0.146 and +0.058, and fine_tau_ps 79.2, 221.9, 199.3 and 55.2 at tt, ss_cold, ss_hot and ff_hot. The row is now missed at both slow corners, where the first fine trial's own step is what is left. The ramp bench converts all six inputs exactly at every corner on the same circuits (`--out build/run-m-ramp`).

## Earlier figures

On the schematic array with the first-cut buffers (plate dummies of 9/16, no tap dummies), fine_settle read 0.037, 0.044, 0.090 and 0.046 LSB, float_offset_lsb -0.130, -0.137, -0.098 and +0.089, and fine_tau_ps 66.6, 243, 178 and 47.7 at tt, ss_cold, ss_hot and ff_hot. The old fine_settle bench, with the arrays connected through a coarse step, had read 0.13, 0.28, 0.33 and 0.079 LSB.

With the extracted array, the folded buffers and the same dummies (`--out build/run-fs`), fine_settle read 0.064, 0.059, 0.097 and 0.161 LSB, float_offset_lsb +0.186, +0.147, +0.222 and +0.361, and fine_tau_ps 73.9, 280.7, 211.1 and 53.4. The extracted fine nets carry about 191 fF more to ground (`cdac-layout.md`), which changed the share of channel charge that stays on a plate, and at ff_hot the channel charge that the gates leave on the taps when the arrays float, and draw from them again at the reconnection, reached the span through the buffers (`fine-float-charge-injection.md`). In that state the ramp bench converted 128, 256 and 340 at ff_hot against 129, 257 and 341, and all six inputs exactly at the other corners (`--out build/run-ramp2`).
