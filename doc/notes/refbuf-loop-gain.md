# Reference buffer loop gain

The first cut used two simple two-stage Miller amplifiers, and with ladder_fine as their load neither reached the 60 dB of loop gain that the ratio budget assumes. The refbuf bench gave 45 to 50 dB for refbuf_low and 38.5 to 46 dB for refbuf_high over the four corners (38.5 dB at ss_hot).

## Cause

The second stage drives 4.8 kOhm of ladder into the other buffer, so its gain is only gm times about 4.5 kOhm. The first stage then needs a gain of a few hundred, and the sg13_lv NMOS does not give it. At 10 uA its gm/gds stays near 40 to 60 whatever the length, while a long PMOS reaches 200 to 400 once it has 0.3 V across it. In refbuf_high the NMOS input pair set the output resistance of the first stage, and in refbuf_low the NMOS mirror load did.

A plain cascode of the limiting device does not fit at 1.08 V. Below refbuf_high's input pair the tail sits at 0.41 V at ss_cold and n1 at about 0.56 V, which leaves no room for a cascode. An NMOS mirror with low-voltage cascodes needs its threshold to exceed the cascode's saturation voltage, and the long-channel lv NMOS threshold (0.15 to 0.3 V) is too low for that at ff_hot.

## Fix

Both buffers now have folded-cascode first stages whose mirror is made of PMOS devices, and the NMOS devices only carry fixed currents behind cascodes:

- refbuf_high folds its NMOS input pair into a PMOS low-voltage cascode mirror (M4, M5 with cascodes M6, M7), over NMOS sinks with cascodes.
- refbuf_low folds its PMOS input pair into NMOS sinks with cascodes, under a PMOS low-voltage cascode mirror.

The first-stage output n1 then sits at the level of the PMOS mirror, so both output devices are PMOS sources whose Vsg matches the mirror's (see the systematic offset note). refbuf_low sinks the ladder current through an NMOS device M13, which is biased by a copy of the replica current and driven from n1 through C4 above about 5 MHz. The cascode gates come from refbuf_bias, as rppd drops of 0.3 V (NMOS) and 0.27 V (PMOS) on top of copies of the cascodes, so the saturation margins hold over corners.

`signoff sim signoff/hingeref_sar.toml refbuf --corner tt,ss_cold,ss_hot,ff_hot -j 2` (schematic) now gives:

| Corner | Loop gain low (dB) | Phase margin low (deg) | Loop gain high (dB) | Phase margin high (deg) |
|---|---|---|---|---|
| tt | 71.3 | 89.8 | 81.0 | 85.0 |
| ss_cold | 72.0 | 94.9 | 84.2 | 81.5 |
| ss_hot | 67.9 | 91.4 | 75.6 | 89.5 |
| ff_hot | 70.6 | 82.2 | 74.2 | 79.0 |

refbuf_low's margin stays above 80 degrees because the path through C4 adds a zero near its crossover (4.4 to 8.6 MHz). Its Miller capacitor is 5.4 pF and refbuf_high's 10.8 pF, each with about 6 kOhm of nulling resistance. refbuf_low had 10.8 pF as well and a margin of 96 to 105 degrees, and its capacitor was halved for the start-up (see refbuf-startup.md). The slew clamps in refbuf_high leak 12 nA into n1 and nd at ss_hot, which takes 3 dB off its loop gain there (78.6 dB before).
