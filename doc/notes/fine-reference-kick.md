# Fine reference kick at the coarse trials

The first fine_settle bench stepped both top plates by 0.19 V (coarse group 16 moved by the full reference) with the fine arrays at their start state on the real reference, and read vfp - vfn at the latch instant 7.8 ns later. The residue, referred to the input as 16 times the span error over the span, was 0.13 LSB at tt, 0.28 LSB at ss_cold, 0.33 LSB at ss_hot and 0.079 LSB at ff_hot, against the 0.1 LSB budget of the fine reference. The kick itself was large: at tt the span swung from +25 mV to -42 mV right after the step.

## Cause

The P fine array sits on vfn and the N array on vfp, so the two top-plate steps push 1.2 pF times 0.19 V into each tap with opposite signs, which is a differential kick. With about 2 pF across the taps the first part decays in about a nanosecond as planned, but the residue left at the latch instant is far larger than that time constant predicts. The tail that remains follows the ends of ladder_fine, which the buffers hold with a crossover near 3 MHz, so part of the kick that reaches the ladder ends recovers only at the buffers' pace. This reading fits the corner trend (slowest at ss_hot, where the buffers are slowest) but has not been confirmed by a run that separates the two paths.

## Fix

The fine arrays now float from the last tracking cycle through the five coarse trials and reconnect at the first fine trial, so no coarse step reaches the reference (see `fine-array-float.md`). The fine_settle bench was rewritten for that sequence on the real bias, reference, top switch, coarse and fine drivers. Each of two frames floats the arrays, releases the top plates, steps coarse group 16 by the full reference, makes a second coarse step that leaves the top plates one coarse unit above (first frame) or below (second frame) their level at the float, and then reconnects the arrays with fine group 16 set. `residue_lsb` is the largest span error 7.8 ns after any of these steps, referred to the input as before.

| Corner | residue_lsb | largest after a coarse step | largest after the reconnection |
|---|---|---|---|
| tt | 0.037 | 0.037 | 0.011 |
| ss_cold | 0.044 | 0.020 | 0.044 |
| ss_hot | 0.090 | 0.012 | 0.090 |
| ff_hot | 0.046 | 0.046 | 0.037 |

These are schematic runs of `signoff sim signoff/hingeref_sar.toml fine_settle --corner tt,ss_cold,ss_hot,ff_hot -j 2`, made before the array was drawn and the buffers were folded. With both, the row is missed at ff_hot (0.161 LSB, see fine-array-float.md and runs/attempts/fine_settle-2.md). In those earlier runs the row held at every corner, with the least margin at ss_hot, where the reconnection recovers at the buffers' pace. The slow path through the ladder ends that the cause above suspects was not separated by a run, and with the kick gone it no longer needs to be. In the same earlier runs the sampling bench, on the real reference, read the first fine trial within 0.16 LSB at every corner.
