# Start-up hold

After a supply ramp the fine span vfp - vfn needs 1.2 to 1.5 us to come within 0.5% of its final value (table below), and a code with a large fine part is wrong by that error times its fine code, about one LSB at 3.2% and a fine code of 31. A converter that asserted valid from the first frame after reset would deliver such codes when reset is released early. The logic now holds for 12 frames after every reset (`HOLD_FRAMES` in rtl/sar_logic.sv). In the hold the converter tracks and samples in the usual cycles, with the DAC at the first trial's code, but makes no trial: comp_en, fine_en and share stay low, valid stays low and test_mode is ignored. The first conversion runs in frame 13, and valid first rises at the 207th rising clock edge after rst_n is released (3.23 us at 64 MHz).

## Length

The reference_startup row puts every drain current of the reference within 2% of its final value by 2 us after the supply ramp. What the conversion needs is the fine span vfp - vfn, and one LSB at a fine code of 31 is a span error of 3.2%, so a tenth of an LSB is 0.3%. The span's own settling, read from the waveform of `signoff sim signoff/hingeref_sar.toml refbuf_startup --corner CORNER -j 1` on commit 948247a (schematic, supply ramped over 10 to 110 ns):

| Corner | reference_startup (us) | span within 0.5% (us) | within 0.05% (us) | within 0.01% (us) |
|---|---|---|---|---|
| tt | 1.38 | 1.22 | 1.52 | 1.70 |
| ss_cold | 1.68 | 1.46 | 1.85 | 2.09 |
| ss_hot | 1.77 | 1.48 | 1.79 | 1.91 |
| ff_hot | 1.20 | 1.20 | 1.43 | 1.74 |

With reset released as the supply arrives, the first sampling instant falls 3.08 us later (rising edge 197) and the first fine trial 3.16 us later. Eight frames would already give 0.01% at every corner, and we take 12 so that a reference that only just meets the row's 2 us still has 1 us to settle its span. The hold costs 3 us after each reset, also after a reset with the reference already running, because the logic cannot tell the two apart.

## Sampling in the hold

The first version of the hold (commit aea4fd1) kept sample and track high through all 12 frames, as in reset. `make powerup` on it read 511 in the first conversion for an input of code 543 and 543 in the two after it: the MSB of the first conversion was decided wrong for an input 49 mV above mid-scale. The bootstrap capacitors charge only while their switches are off, in cycles 5 to 14, and after a supply ramp they start empty, so with track high for 3 us the first sample was taken through switches that were not boosted. The run did not save the bootstrap nodes, so this cause is inferred from the circuit and from the codes. The hold frames now track and sample as a conversion does, so the capacitors are charged by the first conversion.

## Benches

In the hold the analog blocks see what they see in a frame of tracking, which is the state in which the converter benches start (their operating point is taken with the logic's outputs low, so the bootstrap capacitors are charged). The benches therefore run `benches/sar_logic_started.sv`, which wraps the product's sar_logic and sets its hold counter to the end value as reset is released, so ramp, test_frame, trial_timing and the model bench's ramp skip 3 us of transient each (a 3 us run of the ramp deck at tt had not finished after 9 minutes on a loaded machine, so the hold would have roughly doubled each of them). The logic bench checks the hold on the RTL itself: tracking, no trials or test frames in the hold, the first valid at edge 207 after each reset, and a test mode asked for during the hold starting in frame 13. `make powerup` runs the product's logic through the whole hold on transistors at ss_cold, from a supply ramp, and scores the first three conversions (runs/powerup/results.txt, section below).

## Power-up run

`make powerup` on commit 1ca2d51 (runs/powerup/results.txt, extracted cdac, ss_cold, supply ramped over 100 ns, reset released at 100 ns): valid stays at 0 V through the hold, the first conversion samples at 3.18 us and reads 543 for an input of code 543 (error 0 LSB), and the next two read 543 too.
