# dnl, attempt 1: the model bench on the circuits of c6cda73

The design is the one of commit c6cda73 (extracted array, fine arrays floating through the coarse trials, the fine reference of fine_settle attempt 3 with the reference of reference_startup attempt 2). The model bench of commit 84ca216 was run once at each corner:

    signoff sim signoff/hingeref_sar.toml model --corner tt -j 1 --out build/run-model-tt
    signoff sim signoff/hingeref_sar.toml model --corner ss_hot -j 1 --out build/run-model-ss_hot
    signoff sim signoff/hingeref_sar.toml model --corner ff_hot -j 1 --out build/run-model-ff_hot
    signoff sim signoff/hingeref_sar.toml model --corner ss_cold -j 1 --out build/run-model-ss_cold

The edges come from the model with the capacitor draw of seed 1, the ratio at its lower 3-sigma bound (the bound with the lower SNDR at every corner), and the corner's residue_lsb from fine_settle.

| Corner | dnl_lsb | at code | inl_lsb | residue_lsb | ratio_sigma_pct |
|---|---|---|---|---|---|
| tt | 0.390 | 895 | 0.329 | 0.054 | 0.051 |
| ss_cold | 0.467 | 383 | 0.404 | 0.112 | 0.048 |
| ss_hot | **0.525** | 383 | 0.458 | 0.151 | 0.056 |
| ff_hot | 0.406 | 383 | 0.349 | 0.066 | 0.055 |

## Where the DNL comes from

At ss_hot the four largest steps are equal, +0.525 LSB at codes 127, 383, 639 and 895. Each of them is the transition where coarse group 4 turns on and groups 2 and 1 and the whole fine array turn off, so the capacitor draw sets how far they stand above the other steps. The other codes just below a multiple of 32 carry +0.22 or +0.27 LSB, each code at a multiple of 32 about -0.20 LSB, and every remaining code stays within ±0.01 LSB.

The model adds residue_lsb to every coarse trial, so it moves all 32nd-code edges alike. Two edge searches on the parameter file of the ss_hot run, each with that one value changed, separate it from the draw:

    sed 's/^residue_lsb .*/residue_lsb 0/' build/run-model-ss_hot/spec/model/ss_hot/edges.params > build/diag/ss_hot_no_residue.params
    vvp -n build/model/model.vvp +params=build/diag/ss_hot_no_residue.params +edges=build/diag/ss_hot_no_residue_edges.txt

and the same with `residue_lsb 0.1`, the limit of the fine_settle row. DNL was taken from the edges with `linearity::from_edges`.

| residue_lsb | dnl_lsb | at code |
|---|---|---|
| 0 | 0.323 | 383 |
| 0.1 | 0.457 | 383 |
| 0.151 (the run) | 0.525 | 383 |

## What was learnt

- The capacitor draw leaves 0.32 LSB at the group-4 transitions. The rest of the ss_hot miss is the fine reference's residue, which itself misses its own row at ss_hot (0.151 against 0.1 LSB). With the residue at that row's limit the DNL would be 0.457 LSB.
- The model puts fine_settle's residue_lsb into the coarse trials. In the fine_settle run at ss_hot the largest parts are those after the reconnection (0.148 and 0.151 LSB), which fall on the first fine trial, while the residues after a coarse step are 0.045 to 0.050 LSB. The DNL figure is therefore a bound on where the residue lands rather than a copy of the circuit.
- The dnl row follows the fine_settle row. A faster differential path between vfp and vfn (the conclusion of fine_settle attempt 3) is what would bring it under 0.5 LSB at ss_hot, and the bench needs no change for it.
