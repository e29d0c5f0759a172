# Comparator residual offset after storage

The output offset storage removes the first preamplifier's offset, but whatever sits behind the storage capacitors is only divided by the first stage's gain. The comparator_offset bench stores the offset at zero input, then ramps the top-plate difference from about -3.2 to +3.2 mV over 48 trials (0.13 mV a trial) through the array, with the top switches open and takes the trip point halfway between the last 0 and the first 1. The figure is held as the project's row comparator_offset over 16 fixed-seed mismatch samples at tt.

## Limit

The limit is ±800 uV at the comparator input, from two parts of the error budget.

- While the fine array floats in the coarse trials, the top plate sees a larger attenuation (0.63 to 0.68 in the sampling bench) than in the fine trials (about 0.44), so a comparator offset Vos moves the coarse thresholds by Vos/0.68 at the input and the fine ones by Vos/0.44. The difference, about 0.8 Vos, is a DNL step at every 32nd code. At 800 uV it is 0.41 LSB, inside the 0.5 LSB DNL goal.
- The same offset is a converter offset of Vos/0.44, 1.2 LSB at 800 uV, and it stays well inside the ±5.9 mV that the test mode's null search covers.

The next stage's model takes the measured offset and both attenuations, and shows the DNL that they give together with the capacitor and ratio errors.

## Where the residual comes from

Behind the storage capacitors three things are left: the second preamplifier's offset, the latch's offset, and the mismatch of the charge that the storage switches leave when they open. We separated them in the sampled runs themselves. ngspice reran the decks of the 16-sample run at commit 4c4a5da (`signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 2 --out build/sim-base-offset`, schematic, extracted array) with the same seeds, saving the storage nodes (xp, xn) and the latch inputs (p2p, p2n) at every latch instant. For each sample, a straight-line fit of the storage difference against the top-plate difference gives the gain to the storage nodes (A1 k, with k the storage divider) and the difference left at zero input, which is the switches' charge. A fit of the latch-input difference against the storage difference gives the second stage's gain A2 and its offset, and the latch-input difference at the trip point is the latch's own offset. Each is then referred to the comparator input.

| Samples 1 and 10 to 14 | Sigma referred to the input (uV) |
|---|---|
| trip point | 321 |
| second preamplifier, 1.00 mV sigma over A1 k = 3.74 | 267 |
| latch, 3.9 mV sigma over A1 k A2 = 3.74 x 4.06 | 259 |
| storage switches' charge | 6 |

The storage divider k was only 0.50. The second preamplifier's gate held about 200 fF against the 200 fF storage capacitors, and a third of that was its 12.7 fF gate-drain overlap multiplied by the stage gain. The latch's offset came mostly from its cross-coupled pairs of 1 um2 each (5.4 mV sigma of threshold difference for the NMOS pair), not from the 8.3 um2 input pair (1.9 mV). The charge of the storage switches does not matter. These six samples stand for the sixteen, whose sigma is 350 uV.

The same reruns with the cells changed one step at a time, on the same draws, showed what each change does. The latch's cross-coupled pairs at 8/0.52 um and the second preamplifier at 56/0.35 um (the same gate area, wider and shorter for gain) took the latch's own offset from 3.9 to 2.4 mV sigma and A2 from 4.1 to 5.1, so the latch's share fell from 259 to 127 uV over six samples. The second preamplifier's share stayed at 294 uV, because its wider gate brought twice the overlap, and k fell to 0.49 even with 250 fF storage capacitors. Neutralizing that overlap with a 24 fF cross-coupled capacitor a side, as in the first preamplifier, raised k to 0.61 and A1 k from 3.70 to 4.66, which divides both shares by 1.26. A longer second preamplifier (56/0.7 um, twice the area) lowered its offset by only 0.81 and brought k back to 0.48, so it was no better.

## Design history

The first run of the bench with mismatch (first stage with the bleed of comparator-first-stage-gain.md) gave a sigma of 868 uV (16 samples at tt, schematic), with single samples past 2 mV. Deliberate 2.5% width changes of one device at a time showed where it came from. A change in the first preamplifier moved the trip point by less than the 0.13 mV step, as expected of a stored offset, and so did a change in the latch's input pair. The same change in the second preamplifier moved it by 920 uV. The second preamplifier's gates form a capacitive divider with the 200 fF storage capacitors, so a larger input pair (40/1 um was tried) lowers its own offset but also divides the stored signal, and the residual got no better.

| Step | Change | Sigma (uV) | Largest of 16 (uV) |
|---|---|---|---|
| 1 | first-cut latch and second preamplifier, first-stage bleed (gain 6.8) | 868 | 2116 |
| 2 | as 1, latch input pair 16/0.52 um | 607 | 1722 |
| 3 | as 2, latch cross-coupled pairs 4/0.26 um, second preamplifier 40/1 um | 453 | 774 |
| 4 | as 3, second preamplifier 28/0.7 um, wire estimates added | 429 | 676 |
| 5 | as 4, bleed taken out (gain 5.3) | 492 | 1170 |
| 6 | as 5, bleed on the bias cell's vbp (gain 7.5), bench with the array and the top switches | 503 | 881 |
| 7 | as 6, storage capacitors 400 fF | 381 | 613 |
| 8 | step 6 in the merged converter (new reference and fine-driver devices) | 350 | 714 |
| 9 | as 8, latch cross-coupled pairs 8/0.52 um, second preamplifier 56/0.35 um with its overlap neutralized and a 150 uA tail | 201 | 447 |

With the sizes of step 5, the comparator bench still makes no wrong decision at the four corners, and the latch decides within 1.12 ns at ss_cold and 1.18 ns at ss_hot, against 0.88 and 0.82 ns before the latch grew (`signoff sim signoff/hingeref_sar.toml comparator --corner tt,ss_cold,ss_hot,ff_hot`, schematic). The bleed had to come out again then (comparator-first-stage-gain.md), and without it two of the 16 samples missed the row. A lower residual needs more first-stage gain or a larger storage capacitor with a faster first stage, because the divider and the first-stage gain set it together.

Steps 6 and 7 come from `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 1 --out build/run-a3-offset` and the same bench with 400 fF storage capacitors (`--out build/run-off-cs400`), schematic, with the extracted array in the bench (runs/attempts/comparator_offset-4.md and -5.md). The array and the top switches in the bench add devices ahead of the comparator in the netlist, so every sample draws a new set of mismatch values for the comparator, and steps 5 and 6 cannot be compared sample by sample. Step 6 still has two of 16 samples outside ±800 uV (-881 and 841 uV).

Step 8 is the same comparator after the reference start-up and fine-driver designs were merged (commit 7e4f783, `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 2 --out build/run-m-offset`). Their new devices come ahead of the comparator in the netlist, so the 16 samples are new draws again. They read -462 to 714 uV with a sigma of 350 uV, and the fresh-clone sign-off run of the same circuits judged the row met at 714.3 uV. The row is met on its fixed draws, but the two sets of 16 draws of one design gave sigmas of 350 and 503 uV, so a sigma near 430 uV is the better estimate and about one die in 16 would fall outside ±800 uV.

Doubling the storage capacitors to 400 fF divides the stored signal less, and step 7 meets the row on the same mismatch draws with 613 uV as the largest. It is not in the design, because the comparator bench makes two wrong decisions at ss_cold with 400 fF, and which trials fail has not been looked at. With 400 fF the noise estimate also drops, so the planted fault (the first preamplifier's loads at a quarter of their length) reads only 182 uV at ss_hot and would no longer fail comparator_noise. It still fails comparator_gain at every corner (2.1 to 2.5), so taking 400 fF would move the fault entry in signoff/hingeref_sar.toml to that row.

## The present design

Step 9 follows from the split above. It makes both shares smaller and keeps the 200 fF storage capacitors, so the planted fault of a first stage with a quarter of its load still fails the noise row. The latch's cross-coupled pairs are 8/0.52 um, four times the area. The second preamplifier is 56/0.35 um, the same gate area as before with four times the W/L, and a 24 fF capacitor from each input to the opposite output cancels most of its gate-drain overlap, as in the first stage. Its tail is one unit smaller (150 uA), which pays for the switching current of the larger latch. The comparator draws 344.1 uA at tt, against 347.1 uA before (`comparator_ua`, `signoff sim signoff/hingeref_sar.toml comparator --corner tt`, schematic, runs build/sim-a6b-cmp-tt and build/sim-cmp-base-tt).

The 16 draws read -331.3 to 446.7 uV with a sigma of 201 uV (mean 41 uV), all inside ±600 uV, which leaves 44% of the ±800 uV limit on the largest (`signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 2 --out build/sim-a6-offset`, schematic, extracted array, runs/attempts/comparator_offset-6.md). The new capacitors come ahead of the latch in the netlist, so these are new draws for the latch, while the preamplifiers keep theirs.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| offset_uv | -24.7 | 66.8 | 21.1 | -194.6 | 57.0 | -6.2 | 121.6 | 277.5 |

| Sample | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|
| offset_uv | 446.7 | 252.2 | 178.0 | 136.0 | -331.3 | -12.8 | -91.9 | -244.4 |

The comparator bench makes no wrong decision at the four corners, and the latch decides within 1.58 ns at ss_cold and 1.64 ns at ss_hot (1.04 ns at tt). The first-stage gain is unchanged (6.36 at ss_hot), and the noise estimate is 114.0 uV at ss_hot against 117.9 uV before. The planted fault of a quarter-length first-stage load reads 213.2 uV at ss_hot and still fails comparator_noise. Storage capacitors of 12.9 x 12.9 um (277 fF by the kit's model) would have raised k further, but the fault then read 197.9 uV and passed that row, so they stay at 11.5 x 11.5 um (220 fF by the model at ss_hot). These figures come from `signoff sim signoff/hingeref_sar.toml comparator comparator_noise --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/sim-a6-corners` and a patched copy for the fault, all schematic runs with the extracted array.

With a 45% clock high phase (the bench's clock edited in a copy of the ss_cold and ss_hot decks, ngspice), the latch decides within 1.82 ns at ss_cold and 1.64 ns at ss_hot, well inside the trial. At ss_cold, though, two trials are decided wrong: the +0.2 mV input after the -100 mV trial and the -0.2 mV input after the +100 mV one. The comparator as it stood before step 9 makes the same two mistakes in the same copy of the deck, so the shorter high phase causes them and step 9 does not. A copy that printed the stage outputs at each latch instant shows where. In trial 6 the top plates stand +200 uV apart, as meant, but the storage nodes are only +0.36 mV apart, against +1.18 mV for the same input after a 0.2 mV trial, and the latch input is still -2.65 mV, on its way back from -429 mV. Both preamplifiers are still recovering from the 100 mV trial, and the second one is the further behind. The same copy with the second preamplifier's load capacitors at 5.6 x 5.6 um instead of 8 x 8 um decided all 20 trials right, but its latch input in trial 6 still stood at -0.45 mV, so that alone is no fix with margin. The recovery at ss_cold with a 45% high phase is open.

