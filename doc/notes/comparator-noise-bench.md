# Comparator noise bench

The three comparator benches load the comparator with the IP's own array and top switches, as the converter does. Each side holds the extracted cdac with its bottom plates at the levels of the first fine trial at mid-scale, taken from the bench reference lines and from the fine taps vfp and vfn of the IP's reference. Coarse group 16 sits at vrefp on P and at vrefn on N, the other coarse groups the other way, and the fine groups likewise. Every reference line then feeds both top plates with the same weight, so its noise and its kicks cancel in the difference. The test input rides on the 16 low coarse units of P and the 16 high ones of N, in series with their reference line, and moves the top-plate difference by 0.220 to 0.228 V for each volt between the two groups (the bench prints it as `attenuation`). The top plates carry 150 fF a side of wiring estimate, as in the converter top.

The problems met while writing the benches follow, each with its fix.

## Open top switches in .noise

The top switches stay open in both phases of comparator_noise. Their noise is frozen on the top plates at the edge that also opens the storage switches, and the noise budget counts it as kT/C of sampling. An open 20 um top switch leaks about 60 pA into its top plate at ff_hot, which moved the top plates 57 mV above vcm through the 1 GOhm that first held them, and the first stage's tail with them. The holds are therefore 100 MOhm, which keeps the top plates within 7 mV of vcm at every corner and adds a few uV of noise above 100 kHz, where the integration starts.

## Top switch in the comparator bench

The comparator bench resets its top plates with a 4/0.13 um PMOS instead of the top_switch cell. With the cell, the top-plate difference stood 0.19 mV (ss_cold) and 0.33 mV (ss_hot) off after the -200 mV trial of the second frame. Two of the -0.2 mV inputs that follow then reached the comparator as +0.13 mV at ss_hot, and within 10 uV of zero at ss_cold, and the bench counted two wrong decisions. At ss_hot the comparator decided both as the top plates stood. The same bench with the cell's switch drawn 4 um wide instead of 20 um delivered every 0.2 mV input within 10 uV. The switch belongs to the sampling block, and it moves charge on the top plates whenever they are far from vcm, so the converter sees the same effect after large trials. The offset (tripping on inputs below 3.2 mV) and noise benches hold the cell itself. Scratch runs of the comparator bench that printed the top-plate difference at every latch instant showed this, at ss_cold and ss_hot.

## Floating storage nodes in .noise

In the amplify phase the storage nodes (xp, xn) hang between the storage capacitors and open PMOS switches. The DC solution that .noise starts from then sets them by gate and junction leakage, and at ss_hot they came out at 0.64 V instead of vcm, which moved the second preamplifier's bias. The bench ties each node to vcm through 1 GOhm, which stands for the reset it gets in every storage phase. With the storage capacitance of about 0.2 pF the pole of that resistor lies near 1 Hz, far below the 100 kHz where the integration starts. In the transient the gate leakage of a few picoamperes moves these nodes by about 3 uV over a frame, by estimate.

## What the storage-phase figure contains

The per-device summary of the storage-phase .noise shows the input pair, the rppd loads and both PMOS switches, so storage_uv already holds the switches' kT/C. The bench adds 2kT/(C A1^2) on top as the budget lists it, which makes input_uv an upper bound, by about 9 uV at ss_hot.

## ngspice control language

Inside `let`, a `>` is taken as output redirection and silently writes a file named after the right-hand side. Use `gt`, `lt` and `ne` for comparisons. Vectors made by `let` belong to the current plot and vanish after the next analysis, so results that must survive a later `noise`, `ac` or `op` are kept with `set name = $&vector`.
