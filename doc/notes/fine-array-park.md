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

From `signoff sim signoff/hingeref_sar.toml sampling --corner tt,ss_cold -j 2 --out build/sim-sampling-2`, extracted array.

| Figure | tt | ss_cold |
|---|---|---|
| attenuation, coarse trials | 0.4565 | 0.4599 |
| attenuation, fine trials | 0.4559 | 0.4593 |
| attenuation_mismatch_pct (row, at most 1) | 0.128 | 0.126 |
| fine_shift_lsb | -0.024 | -0.023 |
| trial errors, trials 1 to 7 (LSB) | -0.034 to -0.069 | -0.036 to -0.075 |
| park_tau_ps, group 16 back on vfm after the group-8 step | 185 | 395 |
| line_tau_ps, group 16 on its line at the first fine trial | 81 | 303 |
| switch_after_term_ps, switch on after both terminations off | 802 | 880 |
| hold_after_switch_ps, terminations free after the switch is off | 456 | 601 |
| boot_after_switch_ps, input switches on after the switch is off | 1061 | 1307 |
| line_after_vfm_ps, line gates on after the vfm gates are off | 269 | 406 |
| vfm_after_line_ps, vfm gates on after the line gates are off | 263 | 357 |
| share_residue_mv, cpt against cnt at the second fine latch | 0.00004 | 0.0003 |
| top_high_v at full scale | 0.986 | 1.015 |

The first cut of the vfm enable took `lined` through two minimum-length inverters, and the vfm gates came on only 15 ps after the line gates of group 16 were off at tt. The two inverters are now long-channel, which gives 263 ps.

With the fine array on vfm the top plates no longer swing with a floating array, so the full-scale excursion is smaller than with floating: 1.015 V at ss_cold against 1.077 V before.
