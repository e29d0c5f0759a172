# Comparator noise bench

The three comparator benches load the comparator with the IP's own array and top switches, as the converter does. Each side holds the extracted cdac with its bottom plates at the levels of the first fine trial at mid-scale, taken from the bench reference lines and from the fine taps vfp and vfn of the IP's reference. Coarse group 16 sits at vrefp on P and at vrefn on N, the other coarse groups the other way, and the fine groups likewise. Every reference line then feeds both top plates with the same weight, so its noise and its kicks cancel in the difference. The test input rides on the 16 low coarse units of P and the 16 high ones of N, in series with their reference line, and moves the top-plate difference by 0.220 to 0.228 V for each volt between the two groups (the bench prints it as `attenuation`). The top plates carry 150 fF a side of wiring estimate, as in the converter top.

The problems met while writing the benches follow, each with its fix.

## Open top switches in .noise

The top switches stay open in both phases of comparator_noise. Their noise is frozen on the top plates at the edge that also opens the storage switches, and the noise budget counts it as kT/C of sampling. An open 20 um top switch leaks about 60 pA into its top plate at ff_hot, which moved the top plates 57 mV above vcm through the 1 GOhm that first held them, and the first stage's tail with them. The holds are therefore 100 MOhm, which keeps the top plates within 7 mV of vcm at every corner and adds a few uV of noise above 100 kHz, where the integration starts.

## Top switch in the comparator bench

The comparator bench once reset its top plates with a 4/0.13 um PMOS instead of the top_switch cell, because with the cell the top-plate difference stood 0.19 mV (ss_cold) to 0.33 mV (ss_hot) off after the 200 mV trials, and the 0.2 mV inputs that followed were decided with the wrong sign. The cause was the bench, not the cell. Each frame's first input was set 0.2 ns after the rising edge, while the cell's switch was still turning off. The cell's inverter brings the switch gate within 0.2 V of vcm (a source-gate voltage of 0.2 V, where we count a PMOS as off) 0.135 ns after the sample edge at tt and 0.175 ns at ss_hot. A 200 mV input that arrives earlier finds the switch still conducting, so part of it flows to vcm, and the charge it leaves on the plates is a fixed error for the rest of the frame.

In the converter the bottom plates move only after the bootstrapped switches have let go, which the sampling bench puts 189 ps (tt) to 273 ps (ss_hot) after the top switches, and the drivers take them after that. The bench now holds the cell and starts each frame's first trial 1.075 ns after the sample edge. It checks in every frame that both switches are off (source-gate voltage at most 0.2 V) before that input arrives, and prints `switch_off_ns` and `plate_residue_uv`, the top-plate difference left after the first trial, taken from the two ±5 mV trials whose inputs cancel.

| Run at ss_hot | First input after the sample edge (ns) | plate_residue_uv | wrong_decisions |
|---|---|---|---|
| old timing | 0.1 | 74.3 | 0 |
| just after the switch is off | 0.275 | 0.79 | 0 |
| bench as committed | 1.075 | 0.78 | 0 |

The first two rows are ngspice runs of the committed deck of `signoff sim signoff/hingeref_sar.toml comparator --corner ss_hot --out build/sim-cmp-cell-sshot` (the bench of commit 23aa8d8 on the comparator of 4c4a5da, schematic, extracted array) with only the first inputs of both frames moved. With the old timing the present circuits leave 74 uV, less than the 0.33 mV recorded on earlier circuits and below the 0.2 mV inputs, so no decision is wrong, but the error appears only while the switch conducts. Nothing in the cell needed to change.

## Floating storage nodes in .noise

In the amplify phase the storage nodes (xp, xn) hang between the storage capacitors and open PMOS switches. The DC solution that .noise starts from then sets them by gate and junction leakage, and at ss_hot they came out at 0.64 V instead of vcm, which moved the second preamplifier's bias. The bench ties each node to vcm through 1 GOhm, which stands for the reset it gets in every storage phase. With the storage capacitance of about 0.2 pF the pole of that resistor lies near 1 Hz, far below the 100 kHz where the integration starts. In the transient the gate leakage of a few picoamperes moves these nodes by about 3 uV over a frame, by estimate.

## What the storage-phase figure contains

The per-device summary of the storage-phase .noise shows the input pair, the rppd loads and both PMOS switches, so storage_uv already holds the switches' kT/C. The bench adds 2kT/(C A1^2) on top as the budget lists it, which makes input_uv an upper bound, by about 9 uV at ss_hot.

## ngspice control language

Inside `let`, a `>` is taken as output redirection and silently writes a file named after the right-hand side. Use `gt`, `lt` and `ne` for comparisons. Vectors made by `let` belong to the current plot and vanish after the next analysis, so results that must survive a later `noise`, `ac` or `op` are kept with `set name = $&vector`.
