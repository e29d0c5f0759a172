# comparator_offset, attempt 6: latch cross-coupled pairs, neutralized second preamplifier

Design: the comparator of attempt 5's merged run (200 fF storage capacitors) with the latch's cross-coupled NMOS and PMOS pairs at 8/0.52 um instead of 4/0.26 um, the second preamplifier's pair at 56/0.35 um instead of 28/0.7 um with a 4 x 4 um cap_cmim (about 24 fF) from each input to the opposite output, and its tail at 15 units (150 uA) instead of 16. The split of the residual that led to it is in doc/notes/comparator-residual-offset.md.

Command: `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 2 --out build/sim-a6-offset` (schematic, extracted array)

| Corner | Samples | Sigma (uV) | Least (uV) | Greatest (uV) | Outside ±600 uV | Outside ±800 uV |
|---|---|---|---|---|---|---|
| tt | 16 | 201 | -331.3 | 446.7 | 0 | 0 |

Met with 44% of the limit to spare on the largest draw. The 16 values in order: -24.7, 66.8, 21.1, -194.6, 57.0, -6.2, 121.6, 277.5, 446.7, 252.2, 178.0, 136.0, -331.3, -12.8, -91.9, -244.4 uV.

The other comparator rows with this design, `signoff sim signoff/hingeref_sar.toml comparator comparator_noise --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/sim-a6-corners` (schematic, extracted array):

| Corner | wrong_decisions | decision_ns | comparator_ua | first_gain | input_uv |
|---|---|---|---|---|---|
| tt | 0 | 1.04 | 344.1 | 7.47 | 98.6 |
| ss_cold | 0 | 1.58 | 204.3 | 7.68 | 82.5 |
| ss_hot | 0 | 1.64 | 326.8 | 6.36 | 114.0 |
| ff_hot | 0 | 0.92 | 527.2 | 7.12 | 114.9 |

The planted fault tests/faults/preamp1_short_load.patch reads 213.2 uV at ss_hot in comparator_noise and fails that row (`signoff sim signoff/hingeref_sar.toml comparator_noise --corner ss_hot --out build/sim-fault3`, on a patched copy of this design).

The same design with 12.9 x 12.9 um storage capacitors (277 fF by the kit's model) was tried first. The planted fault then read 197.9 uV at ss_hot and passed comparator_noise (`--out build/sim-fault`), so the storage capacitors stayed at 11.5 x 11.5 um. Its offset run was stopped after a few samples.
