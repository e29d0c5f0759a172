# Model bench

The `model` bench (`benches/model.tcl`) runs the real-number model of the converter on parameters that it takes, corner by corner, from transistor runs of the same blocks. Every simulation goes through the corner's header and the cells of the run, with the extracted `cdac`, one ngspice process at a time. The model is the SystemVerilog core in `model/` around the product's own `rtl/sar_logic.sv`, compiled to `build/model/model.vvp` by `make model`.

## Parameters

| Model parameter | Source at the corner |
|---|---|
| vrefp, vrefn, vcm | `benches/ratio.sp`, on chip after the 10 Ohm bench lines |
| vfp, vfn, vfm | `benches/ratio.sp` (vfm printed by a line that the model bench adds to its copy), then the span scaled about its midpoint to the ratio's 3-sigma bounds for the record |
| ratio sigma | `benches/ratio.sp` under the kit's mismatch sections with seeds 1 to 16, the sample standard deviation of error_pct |
| cp16 .. fnt | `benches/model_array.sp`, AC current into each group's bottom plate with the top plates driven |
| bcpt, bcnt | `benches/model_array.sp`, AC current of each coarse termination's own source less what reaches the top plate |
| ctop_p, ctop_n | the array's top plate to ground (extracted parasitic and the open top switch), plus the 150 fF wiring estimate read from `spice/hingeref_sar.spice`, plus the comparator's input capacitance (input_ff of `benches/comparator_noise.sp`) |
| input_charge_1 .. input_charge_40 | `benches/comparator_charge.sp`, the charge that the comparator inputs and the open top switches take beyond their small-signal slope, P less N, at every 10 mV of top-plate difference up to 0.4 V |
| offset_v | trip point of `benches/comparator_offset.sp` on the nominal header for the agreement runs, and that trip point plus or minus three sigma of the trip points of seeds 1 to 16 for the record |
| noise_v | input_uv of `benches/comparator_noise.sp`, the root-sum of both phases |
| span_error_6 .. span_error_10 | the same figures of `benches/fine_settle.sp`, the relative span error (vfp - vfn) / vf_settled - 1 at each fine latch instant |
| fine_shift_lsb | fine_shift_lsb of `benches/sampling.sp` |
| temp | the corner's temperature |

The model decides 1 when top_p - top_n - offset_v is positive. The offset bench ramps the same top-plate difference and prints the input at which the decision turns to 1, so its trip point goes into offset_v unchanged (a trip point of -17.9 uV is offset_v = -17.9e-6).

## How the model follows the charges

Every group of both arrays is driven in every cycle, so each top plate is its charge plus the driven groups' C V, over the side's whole capacitance. While fine_en is low (tracking and the coarse trials) every fine group sits on vfm. In the fine trials of a conversion frame (share high) the two coarse terminations leave vrefn and vrefp and are tied to one floating node. Its charge is taken at that instant from both terminations and their bottom-plate capacitance, and the node is then solved together with both top plates. The node enters each top plate linearly, so putting the two top-plate expressions into the node's charge gives its voltage in one step and no iteration is needed. A test frame keeps fine_en high and share low, and the fine groups sit on vfp or vfn from their lines.

In fine trial k the fine groups of both sides sit at vfm plus or minus half of (vfp - vfn)(1 + span_error_k), so the span error reaches the top plates with the code weight and sign of that trial, (f - 16) e fine steps. The coarse trials see no span error, since the fine plates rest on vfm there. The fine trials also see fine_shift_lsb, added to the top-plate difference through the fine-trial attenuation. It has the sign of the sampling bench's trial errors (top plate over attenuation less the ideal DAC level less the input), so a positive shift raises the fine trials' top-plate difference.

The comparator inputs take more charge than ctop says once the top plates are far apart (comparator-input-charge.md). The model interpolates the input_charge table, odd in the difference and along its last segment past 0.4 V, takes half of that excess from each top plate, and finds the excess that agrees with the difference it leaves. The plates and the shared node are linear in the excess, so their slopes are solved once for each state of the held plates and the shared node, and the search runs on that line alone. At tt the excess moves the difference by at most 3% of its own change, so a few steps do. A first version solved the whole array again in every step, and doubled the edge search (185 s of processor time against 96 s on the tt run's edges_high_high.params, build/timing, not committed). With the slopes it takes 95.5 s and gives the same edges to the last digit and the same latch differences within 1e-11 V. The table is measured beyond the small-signal slope, so it has no slope at balance and the attenuations below stay those of the linear charges.

The attenuation is worked out from the same charges: the top-plate difference is solved again with the top-plate charges that an input 1 V higher would have left, and in the fine trials also with the shared node's charge that this input would have left at the last coarse trial. With both sides' arrays equal, the shared node moves only with the common mode, and the fine-trial attenuation equals the coarse-trial one. Only a mismatch between the two terminations separates them.

The array deck holds every bottom plate directly, with the fine drivers, the coarse drivers and term_switch in place, because no group floats any more. It sets share high, so the terminations are three-stated and tied as in the fine trials, and drives both terminations at once, so term_switch carries no current between them and each source gives its own side's capacitance to ground (the array's bottom plate, the driver's three-stated output and half of the switch). The deck is run once on the nominal header, for the agreement, and once under the mismatch sections with seed 1, which is the capacitor draw for the record. Each array must hold 64 units within 20% of 38 fF and each group must be within 3% of its number of units, otherwise the bench stops.

## Comparator offset and its search

The offset bench is run on the nominal header and on the mismatch headers of seeds 1 to 16 with 16 trials instead of 48, over a ramp of -2 to +2 mV instead of ±3.2 mV. A trip point is then resolved to half a trial step, ±0.125 mV, where the full bench resolves ±0.067 mV. That step adds its own spread of 0.072 mV rms in quadrature to the sigma of the 16 points, 0.3% on a sigma near 430 uV (comparator-residual-offset.md), so the 3-sigma bound sits a little wide, never narrow. The 16 draws of step 8 in that note reach 714 uV, 2.8 of those sigmas below the end of the ramp. A sample whose trip point lies outside ±2 mV stops the bench with the trip-point error, and the bench would then need the longer ramp back.

At tt on the circuit of 4c4a5da, one shortened run gave a trip point of -34.0 uV in 52 s, and the full bench -17.9 uV in 122 s, both beside five other ngspice processes on the machine (the probe folders build/sim-probe2, not committed). A 24-trial run over ±3.2 mV took 88 s in the same conditions, too long for 17 runs beside the ramp.

These 17 runs, the comparator_charge deck, the sampling bench and fine_settle go one after another in a second ngspice process beside the ratio, array, noise and ramp runs (fine_settle moved into the queue once its print step went from 20 to 50 ps, transient-step.md, so that the ramp starts after 29 to 39 s of block runs in the CI run of 5bc2460). They took about 15 minutes at the 52 s above (before the offset bench went to a 200 ps print step, which took the full bench's 17 runs from 1712 s to 637 s, transient-step.md), while the ramp alone took 25 minutes on the same loaded machine and 9 to 12 minutes on a quiet one, so they add to the bench's processor time and not to its length. The bench never runs more than two ngspice processes at once, and when it stops early it ends the queue's running simulation.

## Runs on the model

| Run | Array | Ratio | Offset | Noise and kT/C | Figure |
|---|---|---|---|---|---|
| agreement | nominal | nominal | nominal | on, seed 1 | code_difference_lsb, the largest difference from the six codes of `benches/ramp.sp` at the same sampled inputs |
| latches | nominal | nominal | nominal | off | top_difference_lsb, against the ramp's top plates in frame 3 |
| sine_high_high .. sine_low_low | drawn | ±3 sigma | ±3 sigma | on, seed 1 | sndr_db and sfdr_db, the lowest of the four runs each |
| edges | drawn | the bound with the lowest SNDR | both bounds | off | dnl_lsb and inl_lsb of the run with the larger abs(DNL), end-point fit, DNL over codes 1 to 1022 |
| gains | drawn | as the dnl run | as the dnl run | off | coarse_attenuation, fine_attenuation and boundary_step_lsb |

The sine is 4096 samples at -1 dBFS (0.712 V peak differential) with 1949 cycles, 1.9033 MHz at 4 MS/s, so the record is coherent and needs no window. SNDR counts every bin but DC and the signal's. The two runs of each ratio bound and the two edge searches run side by side as two vvp processes.

## Rows of the model

boundary_step is the step that the comparator offset leaves at every coarse boundary, abs(Vos) (1/a_coarse - 1/a_fine) in LSB at the input. Vos is the larger of the two 3-sigma bounds, and both attenuations come from the gains run on the drawn array. The limit is 0.1 LSB.

With every group driven in every trial, an input change moves the shared node by nothing: the charge that the node takes at the last coarse trial carries exactly the top plates' own input share, so the fine-trial attenuation equals the coarse-trial one for any array, mismatched or not. A model run with the P termination 10% large and its bottom capacitance at 10 fF gave 0.4623938886 in both (tests/cases/model_ideal.params so altered, not committed), and the row reads 0 to rounding. It fails only if a group floats again in one kind of trial. What the transistors do beyond linear charge sharing (junctions of the three-stated switch, drivers not settled) shows in the sampling bench's two attenuations, which the bench prints beside the model's as sampling_coarse_attenuation, sampling_fine_attenuation and the step they give, sampling_boundary_step_lsb, and in fine_shift_lsb, which the model carries.

top_agreement compares the top-plate difference of the transistors and of the model at the ten latch instants of frame 3 of the ramp (code 341, whose bits alternate, so every trial moves the top plates both ways). The model bench adds a .save of both top plates and the clock to its copy of `benches/ramp.sp` and reads top_p - top_n at each falling clock edge after that frame's sample falls. The model converts the same sampled input without noise or kT/C, which the transient run lacks. Each difference is divided by the model's attenuation of that trial and given in LSB. Its limit of 0.1 LSB comes from the error budget: the DNL goal is 0.5 LSB, of which the capacitor draw takes about 0.3 LSB and the ratio and residue about 0.1 LSB (Figures below), so a model that may be off by more than 0.1 LSB at the latch could hide a miss of that goal. A wrong decision in the transistors shows here as a difference of at least half a trial's weight.

The row first read 1.05 LSB at tt, all of it in trial 1 (0.119 V across the top plates) and 0.13 LSB in trial 2. The comparator's first preamplifier takes more charge at such differences than its small-signal input capacitance says, and the model missed it (comparator-input-charge.md). With the input_charge table the row reads 0.0385 LSB at tt, where trial 1 agrees within 0.001 LSB, and 0.0339 LSB at ss_cold (runs/attempts/top_agreement-1.md). On commit 338a56e it reads 0.0442 LSB at ss_hot and 0.0518 LSB at ff_hot (`signoff sim signoff/hingeref_sar.toml model --corner ss_hot` and `ff_hot`, `-j 1`), with sndr 59.14 and 58.99 dB, dnl 0.317 and 0.344 LSB, agreement and boundary_step 0.

## Figures

The figures below come from the model before the fine arrays rested on vfm, when they floated through the coarse trials and the model added the fine_settle residue to every coarse trial. The model above has not been run on transistors yet, because the circuit that rests the fine arrays on vfm is not merged, and the bench stops without the span errors of fine_settle and the shift of sampling. These figures are from the model, on parameters from schematic runs of every block with the extracted `cdac`.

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

The bench prints its own times. At tt it took 825 s on one core, 215 s of block runs (fine_settle about 145 s and comparator_offset about 60 s, from the times of their logs), 556 s of ramp and 54 s of model. ss_hot and ff_hot ran at the same time and ss_cold alone, all beside other work on the machine, and took 1040 to 1090 s, of which the ramp took 713 to 739 s. The same tt run on commit 1e19967 (`--out build/run-model-tt-head`) gave the same figures to the last digit in 981 s, with 668 s of ramp. The bench's `minutes` was 25 for that reason. It is 80 now: in the CI run of 5bc2460 the bench's ramp alone took 1418 to 1896 s a corner on a machine loaded by the other benches.

The comparator_charge deck added for the input charge takes about 8 s at tt and runs in the queue. The tt run of commit 7117e88 took 2245 s, 543 s of block runs, 1340 s of ramp and 362 s of model, and the ss_cold run 2264 s (658, 1236 and 370 s), while other benches kept the machine at a load average of 4 to 8. Their model part still had the slower search of the input charge described above. The tt run of commit d0ddc39, with the search on the slopes (`--out build/model-tt-d0ddc39`), gave every figure of the tt run to the last printed digit in 1893 s, 538 s of block runs, 1193 s of ramp and 162 s of model.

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
## Block runs of the parked circuit at tt

The circuit that parks the fine arrays on vfm (branch circuit at ded0bef, not yet marked ready) was merged into a working copy of 30c8a97 without a commit, built with `make all`, and the model bench run once at tt: `signoff sim signoff/hingeref_sar.toml model --corner tt -j 1 --out build/sim-model-tt`. Its block runs gave the model's new parameters, from transistors (schematic cells with the extracted array):

| Figure at tt | Value | Source |
|---|---|---|
| comparator offset, nominal, 16-trial search | -34.0 uV | comparator_offset |
| comparator offset, seeds 1 to 16 | -500.1 to 790.0 uV, sigma 359.2 uV | comparator_offset |
| offset 3-sigma bounds | 1043.5 and -1111.5 uV | the two above |
| span_error_6 .. span_error_10 | -8.78e-3, -3.46e-3, -1.15e-3, 1.92e-4, 6.83e-4 | fine_settle |
| residue_lsb | 0.0277 | fine_settle |
| fine_shift_lsb | -0.0240 | sampling |
| coarse and fine attenuation | 0.45646 and 0.45588 | sampling |
| bcpt, bcnt (nominal array) | 71.9 and 72.2 fF | model_array |

The step that the offset bound of 1111.5 uV leaves at a coarse boundary is 0.0020 LSB through the sampling bench's two attenuations (transistors). Through the model's own attenuations it is 0 to rounding, for the reason given under the rows above.

The bench stopped after the ramp on a name clash in model.tcl (the queued runs' figures and the ratio's figures shared one variable), and a vvp pipe opened for reading with its output sent to a file. Both are mended. The model part was then run on the same folder's block and ramp results without simulating again (a replay that reads each run's log, 162 s, build/replay-tt.log). From the model, at tt: sndr_db 59.13 (lowest of four at ratio high and offset high), sfdr_db 73.56, dnl_lsb 0.343 at code 255, inl_lsb 0.258, code_difference_lsb 0, boundary_step_lsb 0.0000 (both attenuations 0.44918). top_difference_lsb is 1.05 LSB at trial 1 against the 0.1 LSB limit. Trials 3 to 10 agree within 0.04 LSB, trial 2 is 0.13 LSB off, and trial 1, with 0.119 V across the top plates, reads 0.737 mV lower on transistors than in the model, which points at a charge that the model does not carry at large top-plate swings (junction capacitance, or a top plate not settled at the first latch). The row was unmet at tt until the model carried the comparator's input charge (next section).

## Runs with the comparator's input charge

The model bench was run at tt and ss_cold on commit 7117e88, the circuit of 9717b2c with the input_charge table in the model: `signoff sim signoff/hingeref_sar.toml model --corner tt -j 1 --out build/model-tt`. From the model on the corner's block runs (schematic cells, extracted array):

| Figure | tt | ss_cold |
|---|---|---|
| sndr_db, lowest of four | 59.36 | 59.71 |
| sfdr_db | 73.78 | 74.22 |
| dnl_lsb | 0.343 at code 255 | 0.357 at code 255 |
| inl_lsb | 0.259 | 0.268 |
| code_difference_lsb | 0 | 1 |
| top_difference_lsb | 0.0385 at trial 7 | 0.0339 at trial 1 |
| boundary_step_lsb | 0 | 0 |
| coarse and fine attenuation | 0.44918 | 0.45645 |
| offset_uv, offset_sigma_uv | -34.0, 234.1 | -34.7, 179.2 |
| input_slope_ff, input_charge_120mv_fc | 55.22, 2.120 | 33.48, 2.614 |

The ss_cold run is `--corner ss_cold --out build/model-ss_cold` on the same commit. At ss_cold the transistors convert the first ramp input to 128 and the model to 129, so code_difference_lsb sits at its limit of 1. The sampling bench's attenuations (transistors) are 0.45646 and 0.45588 at tt, and the offset bound of 736.4 uV leaves 0.0013 LSB through them. The offset sigma is lower than in the replay above because the comparator has its larger latch and second preamplifier here.
