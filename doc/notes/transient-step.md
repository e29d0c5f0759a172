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

## Block benches on the parked arrays

Two more benches ran with a print step far below what their figures need: `fine_settle` at 20 ps and `sampling` at 10 ps. Each runs at every corner and again inside the model bench. Copies of both decks with longer print steps were run at tt on the circuits of commit c7965e0 with `signoff sim`, all at the same time with about eight ngspice processes on the machine (folders build/st-*, not committed):

| fine_settle print step | residue_lsb | Largest change of a span_error against 20 ps | Wall time |
|---|---|---|---|
| 20 ps | 0.02771 | | 504 s |
| 50 ps | 0.02769 | 0.25% (span_error_8) | 221 s |
| 100 ps | 0.02747 | 2.3% (span_error_9) | 144 s |
| 200 ps | 0.02687 | 9.0% (span_error_9) | 96 s |

| sampling print step | top_error_lsb | attenuation_mismatch_pct | fine_tau_ps | boot_stress_over_vdd_mv | Wall time |
|---|---|---|---|---|---|
| 10 ps | 0.06877 | 0.1277 | 185.1 | 8.12 | 371 s |
| 30 ps | 0.06866 | 0.1277 | 184.4 | 7.25 | 158 s |
| 100 ps | 0.06862 | 0.1279 | 182.3 | 6.39 | 76 s |

`fine_settle` now runs at 50 ps, where every figure is within 0.25% of the 20 ps run. `sampling` runs at 30 ps, where every row's figure is within 0.4% of the 10 ps run. The peak of `boot_stress_over_vdd_mv` falls between time points as the step grows and reads 10% low at 30 ps. It is a short overshoot of a few mV and no row, and bootstrap-turn-off-overstress.md gives its figures from 10 ps runs. The offset bench (`comparator_offset`) was run the same way with its 16 mismatch samples at tt, at 20 ps and at 200 ps. Every trip point moved by 0.5 to 1.5 uV (for example -331.3 to -332.0 uV on sample 13 and 446.7 to 445.7 uV on sample 9), against a search step of 67 uV, and the sigma went from 201 to 200 uV. The 17 runs took 637 s against 1712 s, so the bench now runs at 200 ps, and so do its shortened copies in the model bench.

The comparator decision bench keeps 20 ps, because its timing figures are read to one step: at 200 ps decision_ns read 1.2 against 1.04 and switch_off_ns 0.175 against 0.135.
