# Fine arrays parked on vfm

While the fine arrays floated through the coarse trials (`fine-array-float.md`), the comparator saw the input through an attenuation of 0.648 in the coarse trials and 0.456 in the fine ones (`sampling` at ss_hot). A comparator offset Vos then moved the coarse decisions by Vos/0.648 and the fine ones by Vos/0.456 at the input, a step of about 0.65 Vos next to every 32nd code. Now every fine group is always on one of three lines, so the top plates carry the same capacitance in every trial.

## Operation

sar_logic drives two lines for this, `fine_en` and `share`.

| Cycles | fine_en | share | Fine bottom plates | Coarse terminations |
|---|---|---|---|---|
| 15, 0 to 4 (tracking) | 0 | 0 | vfm | sample the input |
| 5 to 9 (coarse trials) | 0 | 0 | vfm | vrefn on P, vrefp on N |
| 10 to 14 (fine trials) | 1 | 1 | vfp or vfn from their lines | three-stated and tied together |
| test frame, every cycle | 1 | 0 | vfp or vfn from their lines | from their lines |

vfm is tap 12 of ladder_fine, halfway between vfn (tap 11) and vfp (tap 13). In the coarse trials the two top plates move in opposite directions, so the kicks of the P and N fine arrays on vfm cancel and no coarse step reaches vfp or vfn.

Because the fine plates are sampled at vfm, a P fine code f (termination on vfn) moves the P top plate by f - 16 fine steps instead of f, and the N side does the same with the complement. The fine trials would read 16 LSB low. To add those 16 LSB back, the coarse terminations (one unit on each side, which sample the input like any coarse unit) are three-stated at the first fine trial and tied together by `term_switch`. Whatever level v the shared node settles at, the P termination moves by v - vrefn and the N termination by v - vrefp, so the differential move is exactly vrefp - vrefn. That is half a coarse unit a side, 16 LSB. Charge that the drivers or the switch put on the shared node moves both sides alike, so it only shifts the common mode. The half step is as exact as the two termination capacitors match.

For differential signals the shared node sits still, so each top plate still sees one unit to a fixed node and the attenuation of the fine trials does not change when the terminations are tied.

At the first fine trial (P code 10000) each side has 16 units on vfp and 16 on vfn, so neither top plate takes a net charge from the fine array, and a span error has weight zero there. In a later trial a relative span error e gives (f - 16) e LSB at the input, so the largest weights in trials 6 to 10 are 0, 8, 12, 14 and 15.

In every fine trial the two sides together hold 32 units on vfp and 32 on vfn, whatever the code. The lines still see a kick when groups move, because the units that arrive on a line take their charge from it. Clearing every bit is the worst path: the group just cleared and the group under trial arrive together (24, 12, 6 and 3 units in trials 7 to 10).

## Circuits

`fine_driver` has a third transmission gate in each group, to vfm, with the same long-channel unit as the line gates (NMOS 3 um by 0.5 um, PMOS 1 um by 0.3 um). Two cross-checked enables keep the vfm gates and the line gates from conducting together. `en_line = NOR(enb, gm)` lets the line NANDs on only after the vfm NMOS gate `gm` has fallen, and `gm` comes from `NOR(en, lined)`, where `lined` follows `en_line` through two slow long-channel inverters so that the lines are off before vfm comes back. Two buffers drive the 32 um of vfm PMOS gates and the 96 um of NMOS gates. The plate dummies and the tap dummies are gone, because no plate floats any more except in the few hundred picoseconds between the two gates, and the vfm gate takes up what the line gates leave there.

`coarse_driver` takes a `share` input (the port after dt). Its termination stage has an enable of its own, `ent = NOR(enb, share)`, so the stage is three-stated while that input is high. The other groups are unchanged.

`term_switch` is a transmission gate between cpt and cnt (NMOS 12 um by 0.5 um, PMOS 8 um by 0.3 um, long channel for the lower threshold near 0.6 V). Its `hold` output drives the share input of both coarse drivers. hold rises with share, and the switch closes only after four slow inverters. On the way back the switch opens as soon as share falls, and hold follows only after two more slow stages, so a termination stage can never drive against the other side.

## Results

From `signoff sim signoff/hingeref_sar.toml sampling --corner tt,ss_cold -j 2 --out build/sim-sampling-2` and `signoff sim signoff/hingeref_sar.toml sampling ratio --corner ss_hot,ff_hot -j 1 --out build/sim-samp-hot`, extracted array.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| attenuation, coarse trials | 0.4565 | 0.4599 | 0.4599 | 0.4524 |
| attenuation, fine trials | 0.4559 | 0.4593 | 0.4603 | 0.4514 |
| attenuation_mismatch_pct (row, at most 1) | 0.128 | 0.126 | 0.093 | 0.215 |
| top_error_lsb, largest trial error (row, at most 0.25) | 0.069 | 0.075 | 0.047 | 0.078 |
| fine_shift_lsb | -0.024 | -0.023 | +0.011 | -0.038 |
| fine_tau_ps (row, at most 500) | 185 | 395 | 352 | 243 |
| park_tau_ps, group 16 back on vfm after the group-8 step | 185 | 395 | 352 | 157 |
| line_tau_ps, group 16 on its line at the first fine trial | 81 | 303 | 208 | 243 |
| switch_after_term_ps, switch on after both terminations off | 802 | 880 | 1202 | 747 |
| hold_after_switch_ps, terminations free after the switch is off | 456 | 601 | 702 | 382 |
| boot_after_switch_ps, input switches on after the switch is off | 1061 | 1307 | 1664 | 934 |
| line_after_vfm_ps, line gates on after the vfm gates are off | 269 | 406 | 417 | 212 |
| vfm_after_line_ps, vfm gates on after the line gates are off | 263 | 357 | 435 | 227 |
| top_high_v at full scale | 0.986 | 1.015 | 1.009 | 1.001 |

The ratio row reads 0.0023% at ss_hot and 0.0042% at ff_hot in the same run, as before the change.

The fine_settle bench now runs two frames with the conversion's timing on the real bias, reference and drivers: five coarse trials with the arrays on vfm and five fine trials with the terminations shared, once clearing every bit and once keeping every bit. The row figure is the largest relative span error at a fine latch instant times the largest weight of that trial. From `signoff sim signoff/hingeref_sar.toml fine_settle --corner tt --out build/sim-fs-tt2` and `--corner ss_cold,ss_hot,ff_hot -j 1 --out build/sim-fs-3`, extracted array:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| residue_lsb (row, at most 0.1) | 0.028 | 0.057 | 0.071 | 0.016 |
| span_error_6 (weight 0) | -0.0088 | -0.0134 | -0.0145 | -0.0065 |
| span_error_7 (weight 8) | -0.0035 | -0.0072 | -0.0088 | -0.0014 |
| span_error_8 (weight 12) | -0.0011 | -0.0034 | -0.0033 | -0.0001 |
| span_error_9 (weight 14) | +0.0002 | -0.0010 | -0.0009 | +0.0008 |
| span_error_10 (weight 15) | +0.0007 | +0.0001 | +0.0002 | +0.0011 |
| span_residue_lsb, 16 times the largest span error | 0.144 | 0.218 | 0.236 | 0.109 |

The span dips most at the first fine trial, where all 64 units leave vfm, but there it has no weight. The row is met at every corner, where the floating design missed it at both slow corners (0.112 and 0.151 LSB). The trial 7 error sets the figure at every corner except ff_hot, where trial 10 does.

The first cut of the vfm enable took `lined` through two minimum-length inverters, and the vfm gates came on only 15 ps after the line gates of group 16 were off at tt. The two inverters are now long-channel, which gives 263 ps.

With the fine array on vfm the top plates no longer swing with a floating array, so the full-scale excursion is smaller than with floating: 1.015 V at ss_cold against 1.077 V before.

## Whole converter

With the fine arrays on vfm, the whole converter at ss_cold stopped in its operating point (NaN in gmin and source stepping), although every block converged alone and tt converged. Each of the new cells, taken back to its old version one at a time, still failed, and all three together converged, so no single cell was at fault. A `.nodeset` of the supply, the reference lines and the inputs in `benches/converter_harness.inc` gives the first Newton pass a starting point, and the operating point then converges. It is only a starting guess, because those nodes are driven through their source resistance.

The ramp bench converts all six inputs exactly (129, 257, 341, 513, 682 and 769) at tt, ss_hot and ff_hot (`signoff sim signoff/hingeref_sar.toml ramp --corner tt,ss_cold -j 2 --out build/sim-ramp-1`, before the `.nodeset`, then `--corner ss_hot --out build/sim-ramp-sh` and `--corner ff_hot --out build/sim-ramp-ff`), with a reference gain error of -0.081% at ss_hot. The planted fault `ladder_fine_tap` still applies and takes the ratio row to 50.0% at tt on a patched copy (`--samples 0`). The tt run started as the cycle-15 fix of sar_logic was built, so it may have run either version of the logic. At ss_cold, with the `.nodeset`, the run passed its operating point but was stopped by the bench's 40 minute limit (`--out build/sim-ramp-sc`), so the ramp at ss_cold is not confirmed yet, nor are test_frame and the power bench, which were not run on this circuit.
