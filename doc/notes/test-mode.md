# Test mode

In test mode every frame measures the fine-to-full reference ratio instead of converting. The P array steps between its coarse LSB and its whole fine array, whose charges are equal when the ratio is exactly 1/32, and a 5-bit search on the N fine array nulls what the comparator sees. The two frame types step in opposite directions, so the comparator offset drops out of the difference of their null codes. A tester needs no precision source, only the clock, `test_mode`, `test_bit` and `test_phase`.

## Frame

`test_mode` is sampled at the end of the last trial (cycle 14), and the frame after it is the first test frame, always of type A. The frames then alternate A, B, A and so on while `test_mode` stays high. In a test frame the bootstrapped switches stay off (`track` low) and the coarse drivers stay on, so the input never reaches the arrays, and `valid` stays low.

| Cycles | P array | N array | Outputs |
|---|---|---|---|
| 15, 0 to 4 | top plate held at vcm. A: coarse LSB at vrefp, fine array and its termination at vfn. B: LSB at vrefn, fine array at vfp | coarse 11110 with its termination at vrefp, fine code 10000 with its termination at vfp | |
| 5 | top switch open | top switch open | |
| 6, 7 | stepped to the other state (A: LSB to vrefn, fine array to vfp) | | |
| 8 to 12 | | null search, bits 4 to 0, one a cycle | |
| 9 to 13 | | | `test_bit` is the decision of the cycle before, `test_phase` the frame type |
| 14 | | | `test_mode` sampled |

The other P coarse groups and the P coarse termination stay at vrefn. With F the fine unit, C the coarse unit (the same cap_cmim unit) and Ctot the whole capacitance of the top plate, the settled move of the P top plate at the step is

    (32 F (vfp - vfn) - C (vrefp - vrefn)) / Ctot

in a type A frame and its negative in type B. At a ratio of exactly 1/32 the move is zero. One fine step at the top plate, F (vfp - vfn) / Ctot, is about 0.35 mV.

## Reading the ratio

`test_bit` carries the decision of each null trial one cycle later, bit 4 first, in cycles 9 to 13. A 1 means that the P top plate was above the N one, and the search kept that bit. `test_phase` takes the frame type with the first of these decisions (1 for A, 0 for B) and holds it until the first decision of the next test frame. Because the types alternate, `test_phase` changes level at the first bit of every test frame, so the tester needs no cycle count: it reads `test_bit` in the cycle where `test_phase` has changed and in the four cycles after it, and takes the frame type from the new level of `test_phase`.

The five bits, bit 4 first, form the frame's null code. In a type A frame that reads 1, 0, 0, 1, 0, the null code is A = 10010 = 18.

Let the ratio be (vfp - vfn) / (vrefp - vrefn) = (1 + e) / 32. The P move is then m = 32 e / (1 + e) fine steps in type A and -m in type B. Each search ends on the code whose offset from 16 matches the move plus the comparator offset, to within one code, so the difference of a type A and a type B null code is D = A - B = 2m, and

    e = D / (64 - D)

One code of D is 1/64 of the ratio, or 1.56%, three times the ±0.5% of the ratio row, so a single pair of frames says little. The comparator noise (102 uV rms at its input at tt in the README, an estimate from .noise, or 0.3 fine steps) dithers the codes, and the mean of many frames resolves a fraction of a code. Each mean then sits half a code below the move plus offset. For example, with an offset of 2.3 steps and e = +1% (m = 0.317 steps), a thousand pairs give mean codes of about 18.117 (A) and 17.483 (B), so D = 0.634 and e = 0.634 / 63.366 = +1.00%. The dither is thin, though. By hand, Gaussian noise of 0.3 steps leaves the mean of a quantised code up to about 0.06 code off that half-code rule, depending on where the move plus offset falls between two codes, so D can be up to about 0.12 code (0.19% of ratio) off even after long averaging.

## Transistor run

`benches/test_frame.sp` runs the whole converter at tt, with the leaf cells as schematics, the extracted array and the logic as RTL in d_cosim, and `test_mode` driven high through the tester's 1 kOhm from the start. Frame 0 converts a steady 0.25 V input, frame 1 is type A and frame 2 type B.

For each test frame the bench reads the P top plate late in cycle 5 and late in cycle 7, and vrefp, vrefn, vfp and vfn on chip at both instants. The prediction moves every P bottom plate from the level of its line before the step to the level of its line after it, as the logic intends (32 fine units between vfn and vfp, the coarse LSB between vrefp and vrefn, the other 31 coarse units on vrefn). The fine step at the top plate comes from the first step of the null search, 8 fine units on the N side, taken against the P plate and read just before the latch fires in cycle 9. `benches/measure/test_frame.tcl` prints the largest difference between the measured and the predicted move in fine steps as `move_error_units`, and that is the project's row `test_frame` (at most 0.25 steps, at tt).

The run below is `signoff sim signoff/hingeref_sar.toml test_frame --corner tt -j 1 --out build/run-tf` on commit d7cdf19 (schematic with the extracted array).

| Figure | Type A (frame 1) | Type B (frame 2) |
|---|---|---|
| measured P move (uV) | -31.5 | -217.8 |
| predicted P move (uV) | -27.5 | -225.5 |
| difference (fine steps) | -0.011 | +0.022 |
| null code | 15 | 16 |

| Figure | tt |
|---|---|
| move error, largest of A and B (fine steps) | 0.022 |
| fine step at the top plate (uV) | 347.5 |
| fine step over vfp - vfn | 0.01391 |
| ratio error from the on-chip levels after the step (%) | -0.0034 |
| ratio error from the two null codes (%) | -1.54 |
| vrefp, vrefn, vfp, vfn after the step in frame 1 (V) | 0.99975, 0.20025, 0.56245, 0.53747 |

The attenuation gives Ctot = C / 0.01391 = 2.81 pF, or about 72 units, with C = 39.06 fF from the array bench's c1 charge at tt on the extracted array (see `cdac-layout.md`). The 64 array units, 79 fF of extracted top-plate wiring and the 150 fF estimate account for 2.73 pF, and the comparator input and the top switch for the rest.

The null codes of this one pair differ by one code and read -1.54%, while the on-chip levels give -0.0034%. At code 16 the top plates stood 0.035 steps apart in the A frame and 0.067 steps apart the other way in the B frame, so the null lay right at the edge between codes 15 and 16 and the two frames fell on either side of it. This is the quantization described above, and ngspice has no noise in a transient to dither it.

The row is held at tt only. Once, outside the row, `signoff sim signoff/hingeref_sar.toml test_frame --corner ss_cold,ff_hot -j 2 --out build/run-tf-corners` on commit a8b1453 (schematic with the extracted array) gave a move error of 0.032 steps at ss_cold and 0.017 at ff_hot, with null codes 15 (A) and 16 (B) at both corners.

### A wrong termination tie

With the P fine termination tied to vfn in a scratch copy (`fine_p5` replaced by `vss` at `xfine_p` in `spice/hingeref_sar.spice`), the same command (`--out build/run-tf-term`) gave P moves of -384.7 uV (A) and +135.1 uV (B) against predictions of -31.1 and -222.7 uV, a move error of 1.018 steps, and null codes 14 (A) and 17 (B), which read -4.48%. No conversion can show that tie, because the logic holds the P termination at vfn in every conversion (`fine_p[5]` is 0). The row's limit of 0.25 steps lies a factor of four below the tie and about ten times above the correct circuit.

## What the runs showed

The first version of the bench released reset after 12 ns and ran 750 ns (`--out build/run-tf-tt` on commit dec2e26). Its deck (`run.sp` in that run folder) was then rerun in plain ngspice with more nodes saved and the waveforms written out, once as it was and once with `.ic` on the top and fine plates. The second point below uses the figures of `build/run-tf` and a third plain rerun of that deck with reset held for 1 us and 1750 ns of run, as the committed deck has them.

- The logic's outputs are all low in the operating point, so at time zero the top switches, the fine gates and the bootstrapped switches close together. The top plates are pulled from 0.31 V to vcm and the coarse plates from vrefn to the input at once, and the charge pulled ladder_full's taps, and with them vfp and vfn, up to 50 mV off. The ladders recover with a time constant of about 190 ns, so at the first test frame (333 ns) the fine span was still 2.8% low and the fine lines were rising by about 0.7 mV every 10 ns. The bench therefore holds reset for 1 us, after which every tap is back within 0.4 mV. Starting the top and fine plates at their reset levels with `.ic` still left the ratio 0.7% off in frame 1, because the coarse plates jump all the same.
- The step kicks the fine lines. After the type B step, vfp and vfn fell by about 0.5 mV between late cycle 5 and late cycle 7, and the span was still 0.29% below its value in the A frame. The P fine array follows that drift, so in `build/run-tf` the single-ended P move of the B frame would miss a prediction from the levels after the step by 0.72 steps, nearly as much as a wrong tie. The prediction therefore takes each line's level at both instants. The comparator sees the difference of the top plates, and the N array follows the same common-mode drift, so the null search only sees the span. At the first latch instant that was within 0.2% of its settled value, about 0.03 steps at the comparator.

## Planted fault

`tests/faults/ladder_fine_tap.patch` takes vfp from tap 14 of ladder_fine instead of tap 13, so the fine span is three ladder units instead of two. It is caught by the ratio row, and the ratio is one of the model's parameters, so the slip moves a figure of the model. In a scratch copy with the patch applied and `make netlists`, `signoff sim signoff/hingeref_sar.toml ratio --corner tt,ss_cold` and `--corner ss_hot,ff_hot` (schematic) gave a ratio error of 50.003%, 50.001%, 50.004% and 50.006% at tt, ss_cold, ss_hot and ff_hot, and 49.81 to 50.14% over the 16 samples at each corner, against ±0.5%. The same command on the unpatched circuit (`--corner tt,ss_cold,ss_hot,ff_hot --out build/run-ratio-good`) gave 0.0023%, 0.0005%, 0.0023% and 0.0042%.
