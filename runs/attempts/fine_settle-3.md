# fine_settle, attempt 3: tap dummies, dummy ratio on the extracted array, wider switches

Starting point: attempt 2 (fine arrays floating through the coarse trials, plate dummies of 9/16, extracted array, folded buffers). Every run below has the extracted array.

## Separating the ff_hot residue

First the design of attempt 2 at ff_hot, to have its deck:

    signoff sim signoff/hingeref_sar.toml fine_settle sampling --corner ff_hot -j 2 --out build/run-base-ff

It read residue_lsb 0.161, float_offset_lsb +0.361 and fine_tau_ps 53.4, as in attempt 2. The span at the latch instant after the reconnection was 0.25 mV high in both frames, although the top plates stood one coarse unit above their level at the float in one frame and one unit below in the other. The span kept rising to 0.6 mV high 12 ns after the reconnection and took about 25 ns to come back. The fine taps' common mode fell by 113 mV when the arrays floated and jumped up by 32 mV when they reconnected, and the ends of ladder_fine moved by up to 10 mV.

Each row below is `ngspice -b run.sp` in a copy of `build/run-base-ff/spec/fine_settle/ff_hot` (the deck and netlist of that run) with one change.

| Change | residue_lsb | after the reconnection, above / below |
|---|---|---|
| none | 0.161 | 0.161 / 0.158 |
| plate dummies at 11/16 instead of 9/16 (captured plates within 1 mV of their taps instead of 12 mV low) | 0.163 | 0.163 / 0.151 |
| refbuf_low and refbuf_high replaced by ideal unity followers of tap 4 and tap 10 | 0.013 | 0.001 / 0.003 |
| NMOS and PMOS dummies on vfp_run and vfn_run of each driver (12.8 um and 6.4 um), switched with the plate dummies | 0.012 | 0.008 / 0.001 |

So neither the capture offset nor the size of the reconnection step sets the residue. The transmission gates leave the part of their channel charge that does not go to the plate on the taps when the arrays float, and draw it from the taps again when they reconnect. That is the common-mode step of 32 mV on vfp and vfn at the reconnection. The two buffers take it back at different rates, so it reaches the span. Ideal buffers or dummies on the taps remove it.

## Designs tried

All three keep the float at cycle 4 and the reconnection at the first fine trial. Each was run with

    signoff sim signoff/hingeref_sar.toml fine_settle sampling --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-tN

| Run | Plate dummies | Tap dummies (NMOS, each tap) | Switch unit | Dummy gate |
|---|---|---|---|---|
| run-t1 | 11/16 | 5/32 of the array's switch width (10 um) | 2 um | inverter |
| run-t2 | 10/16 | 4/32 (8 um) | 2 um | NOR of en and its delayed copy |
| run-t3 | 10/16 | 3/32 (9 um) | 3 um | NOR of en and its delayed copy |

"After a coarse step" is the larger of the step and back residues, "after the reconnection" the larger of the two frames.

| Run | Corner | residue_lsb | after a coarse step | after the reconnection | float_offset_lsb | fine_tau_ps |
|---|---|---|---|---|---|---|
| run-t1 | tt | 0.025 | 0.025 | 0.017 | -0.128 | 223.7 |
| run-t1 | ss_cold | 0.097 | 0.017 | 0.097 | -0.112 | **533.8** |
| run-t1 | ss_hot | **0.121** | 0.019 | 0.121 | -0.062 | 492.2 |
| run-t1 | ff_hot | 0.045 | 0.031 | 0.045 | -0.116 | 79.5 |
| run-t2 | tt | 0.029 | 0.029 | 0.013 | -0.003 | 113.5 |
| run-t2 | ss_cold | **0.101** | 0.018 | 0.101 | +0.002 | **618.9** |
| run-t2 | ss_hot | **0.127** | 0.025 | 0.127 | +0.069 | **562.3** |
| run-t2 | ff_hot | 0.055 | 0.038 | 0.055 | +0.002 | 67.5 |
| run-t3 | tt | 0.051 | 0.051 | 0.004 | -0.102 | 79.2 |
| run-t3 | ss_cold | 0.095 | 0.032 | 0.095 | +0.020 | 222.0 |
| run-t3 | ss_hot | **0.139** | 0.049 | 0.139 | +0.059 | 199.3 |
| run-t3 | ff_hot | 0.085 | 0.068 | 0.085 | -0.095 | 55.2 |

run-t3 is the design that stays (commit bd0f442). The sampling bench's operating point converged without the transient fallback at every corner of all three runs.

## The slow corners

With the common-mode step gone, the span at the latch instant is low at the slow corners (0.14 to 0.21 mV in run-t3) and high at ff_hot. Each row below is `ngspice -b run.sp` in a copy of `build/run-t1/spec/fine_settle/ss_hot` with one change.

| Change | residue_lsb | after the reconnection, above / below |
|---|---|---|
| none | 0.121 | 0.117 / 0.121 |
| buffers replaced by ideal unity followers | 0.076 | 0.070 / 0.076 |
| tap dummies removed | 0.099 | 0.095 / 0.099 |
| fine_en raised one cycle earlier, so the first fine trial only moves group 16 | 0.092 | 0.088 / 0.092 |

The same change of the buffers on the deck of run-t3 at ss_hot (`build/run-t3/spec/fine_settle/ss_hot`) gives 0.095 (0.089 / 0.095) against 0.139. The first fine trial alone, group 16 moving 25 mV on both sides, leaves about 0.09 LSB at ss_hot. Its charge dips the span by about 5 mV, and vfp and vfn recover with about 1.6 ns through ladder_fine and the 2 pF across the taps even with ideal buffers, and about 2 ns with the real ones. At ff_hot the same step leaves 0.010 LSB (the early fine_en on the deck of run-t1 at ff_hot). Without tap dummies the common-mode step leaves the span high at ss_hot too, as at ff_hot, and that partly cancelled the low span of the trial step. The tap dummies remove it, which adds about 0.02 LSB there. Wider switches add channel charge, and run-t3 (3 um units, smaller tap dummies) reads 0.139 at ss_hot against 0.127 for run-t2. Smaller tap dummies trade ff_hot against ss_hot: with 2/32 (6 um and 2 um) in copies of the decks of run-t3 (`ngspice -b run.sp` in `build/run-t3/spec/fine_settle/ss_hot` and `ff_hot`), the residue is 0.131 at ss_hot and 0.121 at ff_hot, so 3/32 stays.

## What was learnt

- The ff_hot miss came from the gates' channel charge on the taps, not from the capture offset or the buffers' speed alone. Tap dummies took it from 0.161 to 0.045 to 0.085 LSB, depending on their size and on the switch width.
- Plate dummies of 10/16 on the extracted array bring float_offset_lsb within ±0.10 LSB at every corner (from +0.15 to +0.36).
- fine_tau at ss_cold reads 534 to 619 ps with 2 um switch units once the reconnection no longer kicks the taps, so those designs miss that row. The 281 ps of attempt 2 was probably read on a deviation shaped by the common-mode kick. 3 um units give 222 ps.
- What is left at the slow corners is the first fine trial's own step recovering through the fine taps, about 0.09 LSB at ss_hot. Neither the dummies nor raising fine_en a cycle earlier removes it. It needs a faster differential path between vfp and vfn, which lies in ladder_fine and ref_decap.

## With the reference of reference_startup attempt 2

The reference's start-up design (runs/attempts/reference_startup-2.md, refbuf_low with an 11 um sink-bias resistor and a 5.4 pF Miller capacitor) was merged after run-t3. The same benches on the merged circuits (commit 7e4f783, extracted array):

    signoff sim signoff/hingeref_sar.toml fine_settle sampling startup refbuf_startup --corner tt,ss_cold,ss_hot,ff_hot -j 3 --out build/run-m-blocks

| Corner | residue_lsb | float_offset_lsb | fine_tau_ps |
|---|---|---|---|
| tt | 0.054 | +0.028 | 79.2 |
| ss_cold | **0.112** | +0.116 | 221.9 |
| ss_hot | **0.151** | +0.146 | 199.3 |
| ff_hot | 0.066 | +0.058 | 55.2 |

The faster refbuf_low helps ff_hot and costs 0.01 to 0.02 LSB at the slow corners, where the residue is the first fine trial's own step. The ramp bench on the same circuits converts all six inputs exactly at all four corners (`signoff sim signoff/hingeref_sar.toml ramp --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/run-m-ramp`).
