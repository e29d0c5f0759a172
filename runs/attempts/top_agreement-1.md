# top_agreement, attempt 1: the comparator's input charge in the model

Before this attempt the row read 1.05 LSB at tt (trial 1 of ramp frame 3, the transistors 0.737 mV below the model at 0.119 V of top-plate difference), 0.13 LSB in trial 2 and within 0.04 LSB in trials 3 to 10.

Short runs first located the charge. The comparator with its two open top switches, stepped from 0 to 0.4 V of differential input around vcm, takes 2.12 fC more at 0.12 V than its small-signal slope of 55.2 fF gives, and 0.26 fC more at 0.06 V. Over the side's capacitance of about 2.8 pF that is 0.76 mV and 0.09 mV, the errors of trials 1 and 2. The charge comes from the first preamplifier's neutralized input pair, and the top switches add none of it (doc/notes/comparator-input-charge.md). The same model fed with this table and the ideal array of tests/cases/model_ideal.params moved trial 1 of code 341 by -0.755 mV and trial 2 by +0.095 mV (build/check, not committed).

Change (commit 7117e88): a new deck, `benches/comparator_charge.sp`, measures that excess charge every 10 mV up to 0.4 V. The model bench runs it in its queue at the corner and passes the table to the model as input_charge_1 to input_charge_40, and the model solves the top plates with it. The circuit is unchanged.

Command, on commit 7117e88:

    signoff sim signoff/hingeref_sar.toml model --corner tt -j 1 --out build/model-tt

Top-plate difference at the ten latch instants of frame 3 (code 341), model run against transistors (extracted array, schematic cells), referred to the input through the model's attenuation of 0.44918:

| Trial | Model (V) | Transistors (V) | Difference (LSB) |
|---|---|---|---|
| 1 | 0.118898 | 0.118899 | 0.0010 |
| 2 | -0.059798 | -0.059797 | 0.0013 |
| 3 | 0.029879 | 0.029874 | -0.0067 |
| 4 | -0.014986 | -0.014988 | -0.0028 |
| 5 | 0.007463 | 0.007460 | -0.0045 |
| 6 | -0.003779 | -0.003764 | 0.0212 |
| 7 | 0.001814 | 0.001841 | 0.0385 |
| 8 | -0.000976 | -0.000976 | 0.0006 |
| 9 | 0.000431 | 0.000441 | 0.0134 |
| 10 | -0.000269 | -0.000262 | 0.0094 |

top_difference_lsb = 0.0385 (trial 7), met against 0.1 LSB at tt. The other rows of the bench held: sndr_db 59.36, sfdr_db 73.78, dnl_lsb 0.343, inl_lsb 0.259, code_difference_lsb 0, boundary_step_lsb 0. The bench took 2245 s (543 s of block runs, 1340 s of ramp, 362 s of model) with a load average near 6 on the machine.

The same commit at ss_cold:

    signoff sim signoff/hingeref_sar.toml model --corner ss_cold -j 1 --out build/model-ss_cold

| Trial | Model (V) | Transistors (V) | Difference (LSB) |
|---|---|---|---|
| 1 | 0.120699 | 0.120723 | 0.0339 |
| 2 | -0.060635 | -0.060643 | -0.0111 |
| 3 | 0.030323 | 0.030321 | -0.0029 |
| 4 | -0.015229 | -0.015237 | -0.0119 |
| 5 | 0.007576 | 0.007574 | -0.0038 |
| 6 | -0.003846 | -0.003835 | 0.0154 |
| 7 | 0.001816 | 0.001839 | 0.0324 |
| 8 | -0.001004 | -0.001021 | -0.0236 |
| 9 | 0.000427 | 0.000427 | -0.0007 |
| 10 | -0.000281 | -0.000286 | -0.0068 |

top_difference_lsb = 0.0339 (trial 1, attenuation 0.45645), met at ss_cold. The table there has a small-signal slope of 33.48 fF and 2.614 fC of excess at 0.12 V. The other rows held: sndr_db 59.71, sfdr_db 74.22, dnl_lsb 0.357, inl_lsb 0.268, boundary_step_lsb 0. code_difference_lsb is 1, at its limit of 1, because the transistors give 128 for the first ramp input and the model 129. The bench took 2264 s.

Commit d0ddc39 then changed only how the model finds the excess (doc/notes/model.md). On the parameters of the tt run above it gives the same edges to the last digit and the latch differences within 1e-11 V. The bench rerun at tt on d0ddc39 (`--out build/model-tt-d0ddc39`) printed every figure as above, top_difference_lsb 0.0385 at trial 7, with 162 s of model instead of 362 s.

The same model on commit 338a56e (this change merged with the start-up hold) met the row at the other two corners: 0.0442 LSB at ss_hot and 0.0518 LSB at ff_hot (`signoff sim signoff/hingeref_sar.toml model --corner ss_hot -j 1 --out build/model-ss_hot`, and the same at ff_hot). The row is met at every corner and has left signoff/pending.
