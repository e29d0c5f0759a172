# Ratio mismatch spread

The ratio_mismatch row draws 16 fixed-seed samples with both resistor and transistor mismatch. signoff loads the kit's mismatch sections (mos, res and cap with `_mismatch`) for a sampled run. In the rppd model every instance draws its own sheet resistance, width and length, and every MOS instance its own threshold, mobility, width and length, so both kinds are in the draw.

The row has no `corners` key, so the sign-off samples it at the typical corner only. The other three corners are sampled outside CI by `make mismatch`, which runs the ratio bench with 16 samples at each corner and writes its figures and commands to `runs/mismatch/ratio.txt`.

## First cut

At tt the first cut gave -0.369 to 0.403% with a sigma of 0.178%, against a budget of 0.12%. The taps of ladder_full contributed 0.16 mV of the 0.43 mV sigma of the span, and the buffer offsets 0.27 to 0.37 mV each against 0.2 mV. The offsets were larger than planned because the loads were small (100 um2 NMOS in refbuf_low, 144 um2 PMOS in refbuf_high) and because the low first-stage gain let the output devices' own mismatch through. No sampled run at the other corners was recorded for the first cut.

## Now

Each device's share of the buffer offset is its threshold sigma times its gm over the input pair's gm, so the folded stages give the input pairs more current (15 uA a side) and the fold and mirror devices less (5 uA in the cascode branches). The input pairs are 800 um2 (PMOS) and 1800 um2 (NMOS), the NMOS fold sinks of refbuf_low 1600 um2 at W/L = 2, and the ladder_full units 396 um2 (four times the first cut's area at the same W/L). The ladder_fine units keep their 400 um2, because larger units slowed the fine taps (see the wire loads note).

`make mismatch` on commit c3a9bd5 (schematic) gives:

| Corner | Nominal (%) | 16 samples (%) | Sigma (%) | offset_low sigma (mV) | offset_high sigma (mV) |
|---|---|---|---|---|---|
| tt | 0.0023 | -0.093 to 0.083 | 0.051 | 0.128 | 0.125 |
| ss_cold | 0.0005 | -0.088 to 0.077 | 0.048 | 0.123 | 0.119 |
| ss_hot | 0.0023 | -0.103 to 0.089 | 0.056 | 0.135 | 0.132 |
| ff_hot | 0.0042 | -0.099 to 0.088 | 0.055 | 0.134 | 0.130 |

Every sample at every corner is within ±0.5%, and the sigma is within the 0.12% budget. The samples use the same seeds at every corner, so the four spreads are close to one another. The sigma of the tap span of ladder_full is 0.079 mV (0.026%).

Before the start-up parts were added (commit a83873e), the same target gave a sigma of 0.091 to 0.093% and -0.178 to 0.167% over all corners. The drop is mostly not in the circuit. The mismatch draws follow the order of the devices, so the three devices added to refbuf_bias give every buffer device after them another draw from the same seed. The same deck run in plain ngspice at tt with seeds 1 to 64 gave a sigma of 0.083% before the change and 0.088% after it, so the spread to plan with stays near 0.09%.
