# comparator_offset, attempt 4: first-stage bleed on the bias cell's vbp

Design: the latch and second preamplifier of attempt 2, 200 fF storage capacitors, and the first preamplifier of runs/attempts/comparator_gain-3.md (bleed of five vbp units, 9.4 kOhm loads, gain 7.47 at tt). The bench now holds the extracted array with its bottom plates at the levels of a fine trial, and the top_switch cells.

Command: `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 1 --out build/run-a3-offset` (schematic, extracted array)

| Corner | Samples | Sigma (uV) | Least (uV) | Greatest (uV) | Outside ±800 uV |
|---|---|---|---|---|---|
| tt | 16 | 503 | -880.8 | 841.4 | 2 |

Missed. The array and the top switches come before the comparator in the netlist, so the mismatch draws of the comparator's devices are not those of attempts 1 to 3, and the samples cannot be compared one by one. The first-stage gain alone did not bring the largest samples inside the limit.
