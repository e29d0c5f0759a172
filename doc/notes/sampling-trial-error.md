# Trial errors of the sampling bench

With the fine arrays floating, the sampling bench read every trial about half an LSB low at an input of 0.2488 V (code 671): coarse trial errors of -0.78 to -0.10 LSB and fine trial errors near -0.5 LSB at tt, while the ramp converted exactly. With the fine arrays parked on vfm (`fine-array-park.md`) the same deck reads -0.034 to -0.069 LSB at tt and at most 0.078 LSB at any corner, so the half LSB came with the floating arrays and left with them. It was not run down on the floating circuit.

## Offset, gain and memory

Each run is the sampling deck at tt on the extracted array, with the input of the first (full-scale) frame or of the scored frame changed through `--at`. The errors are taken against the differential input at the pins at the sampling instant.

| Run | Command | Coarse trials 1 to 5 (LSB) | Fine trials 6, 7 (LSB) |
|---|---|---|---|
| 0.2488 V after a full-scale frame | `signoff sim signoff/hingeref_sar.toml sampling --corner tt,ss_cold -j 2 --out build/sim-sampling-2` | -0.034 to -0.051 | -0.067, -0.069 |
| 0.2488 V, first frame at the same input | `signoff sim signoff/hingeref_sar.toml sampling --corner tt --at vd0=0.248828125 --out build/sim-d2-nofs` | -0.052 to -0.069 | -0.085, -0.087 |
| -0.4 V after a full-scale frame | same run as the next row | +0.018 to +0.033 | +0.633, +0.631 |
| 0.6 V after a full-scale frame | `signoff sim signoff/hingeref_sar.toml sampling --corner tt --at vd1=-0.4,0.6 -j 1 --out build/sim-d2-gain` | -0.064 to -0.084 | -0.343, -0.345 |

- Offset and gain: the coarse trials read about +0.02 LSB at -0.4 V, -0.05 LSB at 0.2488 V and -0.08 LSB at 0.6 V, so most of what is left is a gain error of about -0.016% (0.1 LSB over 1 V), with an offset near -0.02 LSB at mid-scale. Within a run the coarse trials agree within 0.02 LSB.
- Memory between frames: with the full-scale frame ahead every trial reads about 0.019 LSB higher against the input at the pins. The input at the pins itself differs by 0.018 LSB between the two runs (0.24881 V against 0.24878 V), so the deck scores each run against its own sampled input.

The fine trial errors at -0.4 V and 0.6 V are a property of the deck, not of the circuit. The deck keeps the trial codes of 671 at every input, so at 0.6 V the top plates still stand 225 LSB from their balance point (415 LSB at -0.4 V) in the fine trials, where a real conversion leaves at most 32 LSB. The fine trials are scored with the attenuation of the fine group-8 step, and that differs from the coarse one by 0.13% at tt, which over 225 LSB gives about 0.3 LSB. Over the 32 LSB of a real conversion it gives 0.04 LSB. The deck is therefore scored only at 0.2488 V.

## Row

The row `sampling_trial_error` limits the largest trial error of the deck (`top_error_lsb`) to 0.25 LSB at every corner. The ramp places its inputs half an LSB above a code edge, so it cannot see an error below 0.5 LSB, and DNL is allowed 0.5 LSB. A static error that differs from trial to trial appears as DNL, so it gets half of that, and the other half is left for capacitor mismatch and the fine reference (fine_settle, 0.1 LSB). An offset common to every trial is an offset of the converter and costs no DNL, but the row does not separate it. The row reads 0.069, 0.075, 0.047 and 0.078 LSB at tt, ss_cold, ss_hot and ff_hot (`build/sim-sampling-2` and `build/sim-samp-hot`).
