# Wire estimates on the reference and the fine-reference residue

Until the reference is drawn, its cells carry estimated wire loads: 20 Ohm and 40 fF on each tap run of ladder_full (tap4, tap10, vcm), 20 Ohm and 40 fF between each buffer's output devices and its ladder end, 40 fF on each sense run and on each ladder end, 40 fF on the four bias lines of refbuf_bias, 10 fF on its start node, and 20 Ohm of routing from taps 11 and 13 of ladder_fine to vfp and vfn, which keep their 100 fF to the twelve fine transmission gates. Each buffer senses its ladder end after its output wire, so the wire stays inside the loop.

## Symptom

The estimates raise the fine-reference residue of the fine_settle bench, whose own limit (0.1 LSB) the first cut already missed. With the first cut's buffers, the residue rose at every corner once the estimates were added, and the first folded buffers with a plain class-A output made it worse again (0.304 LSB at tt, fine_settle bench, schematic, with ladder_fine units of 800 um2).

| fine_settle, schematic (LSB) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| first cut, no wire estimates | 0.132 | 0.276 | 0.330 | 0.079 |
| first-cut buffers with the wire estimates | 0.185 | 0.384 | 0.439 | 0.104 |
| new buffers with the wire estimates | 0.154 | 0.363 | 0.416 | 0.073 |

## Cause

The kick from the fine arrays reaches the taps through the 20 Ohm runs, and part of it reaches the ladder ends, where the buffers take it back through their closed-loop output impedance. At the latch instant the remaining span error comes partly from the ends and partly from the taps themselves. Larger ladder_fine units add distributed capacitance along the ladder, which slows the taps further, and a PMOS class-A output at 37 uA has less than half the gm of the first cut's NMOS output at 72.5 uA.

## Fix

refbuf_low drives its output sink from n1 through C4 (3.75 pF) above about 1 MHz (about 5 MHz since the start-up fix, see refbuf-startup.md), so the sink and the source both act on a kick, and ladder_fine keeps its 400 um2 units. The new buffers then beat the first cut's under the same wire estimates at every corner, but the row stays missed. The residue is set by the kick itself, which the fallback of the design review (floating the fine array during the coarse trials) removes at its source.
