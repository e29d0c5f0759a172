# Transient print step of the long benches

ngspice never takes a step longer than the print step of `tran` unless a maximum step is given, so `tran 20p 1750n` walked the quiet parts of every frame in 20 ps steps. The clock, reset and input edges are PWL and pulse sources, so they stay breakpoints whatever the print step, and the local truncation error control still shortens the steps around every switching edge.

The ramp bench was run twice at tt on the same netlists (schematic, comparator with the bleed load, fine array still switched to the taps in the coarse trials), once with `tran 20p 1750n` and once with `tran 200p 1750n`:

| Print step | Codes | Largest difference of the sampled inputs | Wall time (one thread) |
|---|---|---|---|
| 20 ps | 129, 257, 341, 513, 682, 769 | | 14.6 min |
| 200 ps | 129, 257, 341, 513, 682, 769 | 3 uV (0.002 LSB) | 7.6 min |

The power bench was compared the same way at tt (schematic, with a first-stage bleed in the comparator that was later taken out again), both runs started together on a loaded machine:

| Print step | total_mw | Codes | Wall time (one thread) |
|---|---|---|---|
| 20 ps | 0.82284 | 341, 682 | 27.1 min |
| 200 ps | 0.82286 | 341, 682 | 11.8 min |

Both benches now use 200 ps.
