# comparator_gain, attempt 3: PMOS bleed on the bias cell's vbp

Design: the pair and tail of attempt 1 (40/0.25 um, 160 uA on vbn), loads of 2 x 72 um (9.4 kOhm), and a PMOS bleed past each load of five units of the bias cell's vbp diode (20/1 um, ng=5), about 50 of the 84 uA a side at tt. vbp comes in on a new port of preamp1 and of the comparator, wired to the bias cell in the converter top and in the three comparator benches. The storage capacitors stay at 200 fF. The benches now hold the extracted array and the top switches (see doc/notes/comparator-noise-bench.md).

Commands (schematic, on the IP's own bias and reference):

- `signoff sim signoff/hingeref_sar.toml comparator comparator_noise --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/run-a3-final` (first_gain, input_uv; `--out build/run-a3-noise` repeats it with the bench as committed, same figures)
- `signoff sim signoff/hingeref_sar.toml comparator --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-a3-cmp` (the comparator bench as committed, with its nodesets; same figures)
- `signoff sim runs/crossings/crossings.toml comparator_noise --corner ff_hot_low,ss_bcs_hot,ff_wcs_cold -j 1 --out build/run-a3-cross`
- `signoff sim runs/crossings/crossings.toml comparator --corner ss_cold,ff_hot_low,ss_bcs_hot,ff_wcs_cold -j 1 --out build/run-a3-cmpcross`

| Corner | first_gain | input_uv | wrong_decisions | decision_ns |
|---|---|---|---|---|
| tt | 7.47 | 101.7 | 0 | 0.74 |
| ss_cold | 7.68 | 85.5 | 0 | 1.22 |
| ss_hot | 6.36 | 117.6 | 0 | 1.16 |
| ff_hot | 7.12 | 118.3 | 0 | 0.62 |
| ff_hot_low (ff, 1.08 V, 85 C, bcs) | 5.97 | 131.0 | 0 | 0.84 |
| ss_bcs_hot (ss, 1.08 V, 85 C, bcs) | 6.26 | 127.9 | 0 | 1.18 |
| ff_wcs_cold (ff, 1.32 V, -40 C, wcs) | 9.26 | 77.2 | 0 | 0.54 |

The whole converter with this comparator (ramp bench, drawn array extracted, logic as RTL):

- `signoff sim signoff/hingeref_sar.toml ramp --corner ss_cold -j 1 --out build/run-ramp-sscold`
- `signoff sim signoff/hingeref_sar.toml ramp --corner ss_hot,ff_hot,tt -j 1 --out build/run-ramp-a3c`

| Corner | Codes (expected 129, 257, 341, 513, 682, 769) | error_lsb |
|---|---|---|
| tt | 129, 257, 341, 513, 682, 769 | 0 |
| ss_cold | 129, 257, 341, 513, 682, 769 | 0 |
| ss_hot | 129, 257, 341, 513, 682, 769 | 0 |
| ff_hot | 128, 256, 340, 513, 682, 769 | 1 |

These are the codes the first-cut stage gave (README, run-ramp2). With the clock's high phase at 45% (`signoff sim runs/crossings/crossings.toml ramp --corner ss_hot,ss_cold --at duty=0.45 -j 2 --out build/run-a3-duty45`) both corners still convert all six points exactly. At ff_hot the first three points come out one code low from the offset of the fine trials against the coarse ones (doc/notes/fine-array-float.md).

The row is met at every corner and at the three crossings, with 6.36 as the lowest at a sign-off corner and 5.97 at the fast, hot, low-supply crossing (2.89 before). Taking the bleed's gate from the bias cell instead of a local mirror left the converter's operating point intact at ss_cold. At every corner the converter's operating point converges through ngspice's dynamic gmin stepping, without the transient fallback.
