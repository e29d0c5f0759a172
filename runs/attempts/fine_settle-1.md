# fine_settle, attempt 1: fine arrays on the taps through the coarse trials

Design: the first cut. The fine arrays stay connected to vfn (P) and vfp (N) in the coarse trials, about 2 pF across vfp/vfn in ref_decap, two-stage Miller buffers on the constant-gm bias. Schematic, array not drawn yet.

Command: `signoff run signoff/hingeref_sar.toml` (first-cut CI run on commit 1a0414a)

| Corner | residue_lsb |
|---|---|
| tt | 0.132 |
| ss_cold | 0.276 |
| ss_hot | 0.330 |
| ff_hot | 0.079 |

Missed at tt, ss_cold and ss_hot against 0.1 LSB. Every coarse step kicks the taps through 1.2 pF a side.
