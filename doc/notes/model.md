# Model bench

The `model` bench (`benches/model.tcl`) runs the real-number model of the converter on parameters that it takes, corner by corner, from transistor runs of the same blocks. Every simulation goes through the corner's header and the cells of the run, with the extracted `cdac`, one ngspice process at a time. The model is the SystemVerilog core in `model/` around the product's own `rtl/sar_logic.sv`, compiled to `build/model/model.vvp` by `make model`.

## Parameters

| Model parameter | Source at the corner |
|---|---|
| vrefp, vrefn, vcm | `benches/ratio.sp`, on chip after the 10 Ohm bench lines |
| vfp, vfn | `benches/ratio.sp`, then the span scaled about its midpoint to the ratio's 3-sigma bounds for the sine and the edges |
| ratio sigma | `benches/ratio.sp` under the kit's mismatch sections with seeds 1 to 16, the sample standard deviation of error_pct |
| cp16 .. fnt | `benches/model_array.sp`, AC current into each group's bottom plate with the top plates driven |
| bfp16 .. bfnt | `benches/model_array.sp`, AC current of each fine group's own source less what reaches the top plate |
| ctop_p, ctop_n | the array's top plate to ground (extracted parasitic and the open top switch), plus the 150 fF wiring estimate read from `spice/hingeref_sar.spice`, plus the comparator's input capacitance (input_ff of `benches/comparator_noise.sp`) |
| offset_v | trip point of `benches/comparator_offset.sp` on the nominal header |
| noise_v | input_uv of `benches/comparator_noise.sp`, the root-sum of both phases |
| residue_lsb | residue_lsb of `benches/fine_settle.sp` |
| temp | the corner's temperature |

The model decides 1 when top_p - top_n - offset_v is positive. The offset bench ramps the same top-plate difference and prints the input at which the decision turns to 1, so its trip point goes into offset_v unchanged (a trip point of -17.9 uV is offset_v = -17.9e-6).

The array deck keeps the fine drivers in place and floated, as in the coarse trials, because their transmission gates and tap dummies make up most of a floating group's bottom-plate capacitance (451 fF on group 16 at tt, of which the extracted array gives about 90 fF). Coupling between two floating fine groups is counted as capacitance to ground, since the model has no term for it. The deck is run once on the nominal header, for the agreement, and once under the mismatch sections with seed 1, which is the capacitor draw for the sine and the edges. Each array must hold 64 units within 20% of 38 fF and each group must be within 3% of its number of units, otherwise the bench stops.

## Runs on the model

| Run | Array | Ratio | Noise and kT/C | Figure |
|---|---|---|---|---|
| agreement | nominal | nominal | on, seed 1 | code_difference_lsb, the largest difference from the six codes of `benches/ramp.sp` at the same sampled inputs |
| sine_high, sine_low | drawn | nominal ± 3 sigma | on, seed 1 | sndr_db and sfdr_db, the lower of the two runs each |
| edges | drawn | the bound with the lower SNDR | off | dnl_lsb and inl_lsb, end-point fit, DNL over codes 1 to 1022 |

The sine is 4096 samples at -1 dBFS (0.712 V peak differential) with 1949 cycles, 1.9033 MHz at 4 MS/s, so the record is coherent and needs no window. SNDR counts every bin but DC and the signal's.

Each run folder keeps the parameter files, inputs, codes and edges, and two files for plots, `linearity.txt` (code, INL, DNL) and `spectrum.txt` (bin, frequency, dBFS of the lower-SNDR run). `tclsh doc/plots/model_plots.tcl RUN_FOLDER doc/plots TITLE` draws `model_linearity.png` and `model_spectrum.png` from them.

## Figures

All figures below come from the model, on parameters from schematic runs of every block with the extracted `cdac`.

Each corner was run once on commit 84ca216 (the circuits of c6cda73), and the sign-off run in the fresh-clone CI run of 30b5949 gave the same figures at every corner:

    signoff sim signoff/hingeref_sar.toml model --corner CORNER -j 1 --out build/run-model-CORNER

| Corner | sndr_db | sfdr_db | dnl_lsb | inl_lsb | code_difference_lsb |
|---|---|---|---|---|---|
| tt | 59.10 | 73.33 | 0.390 | 0.329 | 0 |
| ss_cold | 59.34 | 73.22 | 0.467 | 0.404 | 0 |
| ss_hot | 58.77 | 73.01 | **0.525** | 0.458 | 0 |
| ff_hot | 58.71 | 73.39 | 0.406 | 0.349 | 0 |

| Corner | ratio_error_pct | ratio_sigma_pct | offset_uv | noise_uv | residue_lsb | unit_ff | top_ff |
|---|---|---|---|---|---|---|---|
| tt | 0.0023 | 0.051 | -17.9 | 102.0 | 0.054 | 39.05 | 282.4 |
| ss_cold | 0.0005 | 0.048 | -18.4 | 85.7 | 0.112 | 42.79 | 261.0 |
| ss_hot | 0.0023 | 0.056 | -18.2 | 117.9 | 0.151 | 42.81 | 273.6 |
| ff_hot | 0.0042 | 0.055 | -17.4 | 118.7 | 0.066 | 35.31 | 306.8 |

top_ff is ctop_p of the agreement run. The lower 3-sigma bound of the ratio gave the lower SNDR at every corner, by 0.03 to 0.1 dB and at ff_hot by less than 0.01 dB, so the edges were searched at that bound. The six ramp codes of the model equal those of the transistors at every corner.

The dnl stretch row misses at ss_hot. The capacitor draw leaves 0.32 LSB at the transitions of coarse group 4 (codes 127, 383, 639 and 895), and the fine reference's residue, which the model adds to every coarse trial, moves every 32nd edge by its own amount. At ss_hot that residue is 0.151 LSB, above the 0.1 LSB of the fine_settle row. The record is `runs/attempts/dnl-1.md`.

The plots in `doc/plots/ss_hot`, shown in the datasheet, were drawn from the ss_hot run of the model bench in the sign-off run named there.

Note that the 16 fixed seeds give a ratio sigma near 0.05%, while 64 seeds of the same deck gave about 0.09% in plain ngspice (see the ratio mismatch note), so the sine's ratio bounds sit closer to nominal than a larger draw would put them. A ratio error moves every 32nd edge by 32 times the relative error, which is 0.05 LSB at 3 x 0.05% and would be 0.09 LSB at 3 x 0.09%.

## Time

The bench prints its own times. At tt it took 825 s on one core, 215 s of block runs (fine_settle about 145 s and comparator_offset about 60 s, from the times of their logs), 556 s of ramp and 54 s of model. ss_hot and ff_hot ran at the same time and ss_cold alone, all beside other work on the machine, and took 1040 to 1090 s, of which the ramp took 713 to 739 s. The same tt run on commit 1e19967 (`--out build/run-model-tt-head`) gave the same figures to the last digit in 981 s, with 668 s of ramp. The bench's `minutes` is 25 for that reason.

## Planted fault on the model's parameters

The planted fault `tests/faults/ladder_fine_tap.patch` takes vfp from tap 14 of ladder_fine instead of tap 13. The sign-off catches it on the short ratio bench at every corner, and it moves the model's figures too. The model bench was run once at tt on a copy of commit 79d4a95 with the patch applied (`make netlists logic model layout`, then `signoff sim signoff/hingeref_sar.toml model --corner tt -j 1 --out build/run-model-fault`):

| Figure at tt | Circuit | With the fault |
|---|---|---|
| ratio_error_pct | 0.0023 | 50.003 |
| sndr_db | 59.10 | 40.19 |
| sfdr_db | 73.33 | 50.67 |
| dnl_lsb | 0.390 | 1 (missing codes) |
| inl_lsb | 0.329 | 14.64 |
| code_difference_lsb | 0 | 1 |

The agreement row still holds with the fault, because the transistors and the model both carry the wrong ratio. The sndr row catches it, but the fault's sign-off entry reruns the ratio row, which takes seconds a corner, rather than the model bench, which takes about 15 minutes a corner.
