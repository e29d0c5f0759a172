# Comparator residual offset after storage

The output offset storage removes the first preamplifier's offset, but whatever sits behind the storage capacitors is only divided by the first stage's gain. The comparator_offset bench stores the offset at zero input, then ramps the top-plate difference from about -3.2 to +3.2 mV over 48 trials (0.13 mV a trial) through the array, with the top switches open and takes the trip point halfway between the last 0 and the first 1. The figure is held as the project's row comparator_offset over 16 fixed-seed mismatch samples at tt.

## Limit

The limit is ±800 uV at the comparator input, from two parts of the error budget.

- While the fine array floats in the coarse trials, the top plate sees a larger attenuation (0.63 to 0.68 in the sampling bench) than in the fine trials (about 0.44), so a comparator offset Vos moves the coarse thresholds by Vos/0.68 at the input and the fine ones by Vos/0.44. The difference, about 0.8 Vos, is a DNL step at every 32nd code. At 800 uV it is 0.41 LSB, inside the 0.5 LSB DNL goal.
- The same offset is a converter offset of Vos/0.44, 1.2 LSB at 800 uV, and it stays well inside the ±5.9 mV that the test mode's null search covers.

The next stage's model takes the measured offset and both attenuations, and shows the DNL that they give together with the capacitor and ratio errors.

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

With the sizes of step 5, the comparator bench still makes no wrong decision at the four corners, and the latch decides within 1.12 ns at ss_cold and 1.18 ns at ss_hot, against 0.88 and 0.82 ns before the latch grew (`signoff sim signoff/hingeref_sar.toml comparator --corner tt,ss_cold,ss_hot,ff_hot`, schematic). The bleed had to come out again then (comparator-first-stage-gain.md), and without it two of the 16 samples missed the row. A lower residual needs more first-stage gain or a larger storage capacitor with a faster first stage, because the divider and the first-stage gain set it together.

Steps 6 and 7 come from `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 1 --out build/run-a3-offset` and the same bench with 400 fF storage capacitors (`--out build/run-off-cs400`), schematic, with the extracted array in the bench (runs/attempts/comparator_offset-4.md and -5.md). The array and the top switches in the bench add devices ahead of the comparator in the netlist, so every sample draws a new set of mismatch values for the comparator, and steps 5 and 6 cannot be compared sample by sample. Step 6 still has two of 16 samples outside ±800 uV (-881 and 841 uV).

Step 8 is the same comparator after the reference start-up and fine-driver designs were merged (commit 7e4f783, `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 2 --out build/run-m-offset`). Their new devices come ahead of the comparator in the netlist, so the 16 samples are new draws again. They read -462 to 714 uV with a sigma of 350 uV, and the fresh-clone sign-off run of the same circuits judged the row met at 714.3 uV. The row is met on its fixed draws, but the two sets of 16 draws of one design gave sigmas of 350 and 503 uV, so a sigma near 430 uV is the better estimate and about one die in 16 would fall outside ±800 uV. More margin needs the larger storage capacitor below, once its wrong decisions at ss_cold are mended.

Doubling the storage capacitors to 400 fF divides the stored signal less, and step 7 meets the row on the same mismatch draws with 613 uV as the largest. It is not in the design, because the comparator bench makes two wrong decisions at ss_cold with 400 fF, and which trials fail has not been looked at. With 400 fF the noise estimate also drops, so the planted fault (the first preamplifier's loads at a quarter of their length) reads only 182 uV at ss_hot and would no longer fail comparator_noise. It still fails comparator_gain at every corner (2.1 to 2.5), so taking 400 fF would move the fault entry in signoff/hingeref_sar.toml to that row.
