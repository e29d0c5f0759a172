# hingeref-sar

hingeref-sar is a 10-bit, 4 MS/s fully differential SAR ADC for the I/Q baseband of a sub-GHz receiver, built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). The bench supplies the reference (vrefp = 1.0 V, vrefn = 0.2 V), so the full scale is ±0.8 V differential and one LSB is 1.5625 mV. A 64 MHz clock gives 16 cycles a conversion.

The DAC uses the scaled-reference technique. Each side has a coarse array of 32 cap_cmim units that samples the input on its bottom plates and resolves the upper five bits against the full reference, and a fine array of 32 identical units on the same top plate that resolves the lower five bits against a reference scaled by exactly 1/32. The fine reference is made by two folded-cascode Miller buffers, biased from an rppd replica of the ladders, that copy a 0.3 V span of one rppd ladder onto a second ladder, whose taps 11 and 13 give vfn and vfp. Buffer offset therefore scales the span instead of setting the fine step. The fine arrays float through the five coarse trials, so a coarse step never kicks the fine taps. Both arrays of a side are one drawn cell (`cdac`), and every bench that holds it simulates its extraction. The real-number model, the test mode's ratio frames, the logic bench and the flow are not built yet.

![Drawn array](doc/cdac_layout.png)

## Block diagram

```
 vinp -> bootstrap_switch -> cdac P (32 coarse + 32 fine) -- top_p --+
 vinn -> bootstrap_switch -> cdac N (32 coarse + 32 fine) -- top_n --+--> comparator --> sar_logic --> code[9:0], valid
            coarse_driver (vrefp, vrefn), fine_driver (vfp, vfn)         preamp1, offset_store, preamp2,
 vrefp, vrefn -> ladder_full -- tap 12: vcm --> top_switch               strongarm, sr_latch, latch_clock
                 tap 4 -> refbuf_low  --+
                 tap 10 -> refbuf_high -+-- ladder_fine -- taps 11, 13: vfn, vfp
 bias (constant-gm with start-up) -> preamps, buffers
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V analog and logic supply |
| vrefp, vrefn | input | bench reference, 1.0 V and 0.2 V |
| vinp, vinn | input | differential input, common mode 0.6 V |
| clk | input | 64 MHz conversion clock |
| rst_n | input | asynchronous reset, active low |
| test_mode | input | production test mode (only the raw decision stream so far) |
| code[9:0] | output | offset binary, floor((vinp - vinn + 0.8 V) / 1.5625 mV), clipped to 0..1023 |
| valid | output | high for one cycle a frame while code is stable |
| test_bit, test_phase | output | raw decision and first decision of a frame, in test mode |

## Results

Every figure below comes from a `signoff sim` run of the named bench on the circuits of commit 336cfdd, with the leaf cells as schematics and the capacitor array extracted from its layout wherever a bench holds it (marked E). S marks a run without the array. The run folders (named in the table) are under `build/` and are not committed. A fresh-clone `.ci/run` of commit 296fd13 (the same circuits) ended SIGNOFF OPEN on both configurations and gave the same worst-corner figure for every row that it judges.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench, view |
|---|---|---|---|---|---|---|
| ramp error, six conversions (LSB) | 1 at tt, 2 at every corner | 0 | 0 | 0 | 1 | `ramp`, E (run-ramp2) |
| reference gain error from the bench lines (%) | printed | -0.086 | -0.082 | -0.081 | -0.091 | `ramp`, E |
| fine-to-full ratio error (%) | ±0.5 | 0.0023 | 0.0005 | 0.0026 | 0.0042 | `ratio`, S (run-ref) |
| ratio error, 16 mismatch samples (%) | ±0.5 at tt | -0.164 to 0.156 | -0.178 to 0.146 | -0.157 to 0.166 | -0.151 to 0.167 | `make mismatch`, S |
| ratio sigma, 16 samples (%) | 0.12, own target | 0.092 | 0.091 | 0.093 | 0.092 | `make mismatch`, S |
| refbuf_low loop gain (dB), phase margin (deg) | 60 own, 55 | 71.3, 102.5 | 72.0, 102.1 | 67.9, 104.9 | 70.6, 96.4 | `refbuf`, S |
| refbuf_high loop gain (dB), phase margin (deg) | 60 own, 55 | 81.0, 85.7 | 84.6, 82.8 | 78.6, 89.9 | 74.2, 79.3 | `refbuf`, S |
| comparator noise, estimate from .noise (uV rms) | 200 at ss_hot | 110.3 | 92.5 | 127.2 | 128.4 | `comparator_noise`, S (run-cmp4) |
| first preamplifier gain | 5, own row | 5.29 | 5.45 | **4.59** | 5.09 | `comparator_noise`, S |
| comparator residual offset, 16 samples at tt (uV) | ±800, own row | **-939 to 1170** | | | | `comparator_offset`, S (run-cmp16) |
| fine-reference residue at the latch (LSB) | 0.1, own row | 0.064 | 0.059 | 0.097 | **0.161** | `fine_settle`, E (run-fs) |
| fine trials against coarse trials (LSB) | printed | 0.19 | 0.15 | 0.22 | 0.36 | `sampling`, E |
| fine group recovery at reconnection (ps) | 500, own row | 74 | 281 | 211 | 53 | `sampling`, E |
| bias start-up (us) | 2 | 0.105 | 0.130 | 0.147 | 0.065 | `startup`, S |
| reference start-up (us) | 2, own row | **2.68** | **4.11** | **2.86** | **2.60** | `refbuf_startup`, S |
| power, supply and reference (mW) | 1.0 at tt | 0.810 | | | | `power`, E (run-power-final) |
| array ratio, fine array against 32 coarse LSB units (%) | ±0.5 | 1.4e-5 | 3.3e-5 | | 2.2e-6 | `make array-check`, E |

Bold figures miss their limit, and each stands in `signoff/pending` with its reason and its recorded attempts under `runs/attempts/`. The six ramp inputs sit half an LSB above the edge of their last trial (129.5, 257.5, 341.5, 513.5, 682.5 and 769.5 LSB), so a trial error of half an LSB moves a code. At ff_hot the first three came out one code low (128, 256, 340), which is the offset of the fine trials against the coarse ones that the floating array leaves (0.36 LSB at ff_hot in the sampling bench, see `doc/notes/fine-array-float.md`). The power bench runs the synthesised logic on the kit's standard cells on transistors and converted 341 and 682 exactly. Of the power, 0.783 mW comes from the supply and 0.027 mW from the reference.

The array's own row (array_ratio in `signoff/cdac.toml`) cannot be judged by signoff yet, because the locked row does not say that the array has no supply. `make array-check` runs the same bench on the same extraction in plain ngspice at the three corners, and CI runs it too. DRC, LVS and the planted layout fault pass in `signoff run signoff/cdac.toml`.

The corner crossings (slow and cold, fast and hot at 1.08 V, slow transistors with fast passives and the reverse), and the ramp and trial timing with a 45% clock high phase at ss_hot and ss_cold, are recorded in `runs/crossings/results.txt` by `make crossings`.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, tclsh and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine, these two commands do all the set-up themselves:

    make ramp-tt     # builds the netlists, the layout, the RTL image and the kit-cell logic, then runs the ramp bench at tt
    make test        # the tcltest suite of the measurement scripts

`bash .ci/run` installs the Debian packages it uses, builds everything from source, runs the tests and the array check, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` and the time of every stage. In a fresh-clone run of commit 6ccb4fb with the shared folder beside it, the sign-off stage took 764 s on 8 cores.

Three longer runs stay out of CI, and their output is committed:

    make mismatch    # the ratio with 16 fixed-seed samples at every corner, into runs/mismatch/ratio.txt
    make crossings   # each block's shortest bench at the corner crossings, into runs/crossings/results.txt
    make array-check # the array's ratio on its extraction in plain ngspice (CI runs this one)

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells |
| `spice/` | comparator, reference, converter top and the d_cosim view of the logic |
| `rtl/` | `sar_logic.sv` |
| `benches/` | ngspice decks, and `measure/` with the Tcl measurements they run |
| `layout/` | the Magic script that draws `cdac`, and the script of its picture |
| `flow/` | synthesis of the logic onto kit cells |
| `signoff/` | configurations, the copied lock and the pending list |
| `runs/` | recorded mismatch and crossings runs, and the attempts at rows still missed |
| `tests/` | tcltest files, `cases/` and the planted `faults/` |
| `doc/` | design review table and design notes |
