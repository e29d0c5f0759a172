# hingeref-sar

hingeref-sar is a 10-bit, 4 MS/s fully differential SAR ADC for the I/Q baseband of a sub-GHz receiver, built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). The bench supplies the reference (vrefp = 1.0 V, vrefn = 0.2 V), so the full scale is ±0.8 V differential and one LSB is 1.5625 mV. A 64 MHz clock gives 16 cycles a conversion.

The DAC uses the scaled-reference technique. Each side has a coarse array of 32 cap_cmim units that samples the input on its bottom plates and resolves the upper five bits against the full reference, and a fine array of 32 identical units on the same top plate that resolves the lower five bits against a reference scaled by exactly 1/32. The fine reference is made by two folded-cascode Miller buffers, biased from an rppd replica of the ladders, that copy a 0.3 V span of one rppd ladder onto a second ladder, whose taps 11 and 13 give vfn and vfp. Buffer offset therefore scales the span instead of setting the fine step. The fine arrays float through the five coarse trials, so a coarse step never kicks the fine taps. Both arrays of a side are one drawn cell (`cdac`), and every bench that holds it simulates its extraction. A real-number SystemVerilog model of the converter, driven by the product's own `sar_logic`, takes its parameters from block runs at each corner and gives the SNDR, SFDR and linearity that no transistor run can show in CI time. A production test mode measures the reference ratio with no precision source. The user's view, with the frame timing and the test mode, is in the [datasheet](doc/datasheet.rst).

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
| test_mode | input | production test mode, which measures the reference ratio (sampled once a frame) |
| code[9:0] | output | offset binary, floor((vinp - vinn + 0.8 V) / 1.5625 mV), clipped to 0..1023 |
| valid | output | high for one cycle a frame while code is stable |
| test_bit, test_phase | output | raw decisions of the ratio search and the frame type, in test mode |

## Results

Every figure below comes from a `signoff sim` run of the named bench on the circuits of commit 7e4f783 (run-noise-r on commit dd9b248, whose noise bench drives its input through 100 Ohm), with the leaf cells as schematics and the capacitor array extracted from its layout wherever a bench holds it (marked E). S marks a run without the array. The run folders (named in the table) are under `build/` and are not committed.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench, view |
|---|---|---|---|---|---|---|
| ramp error, six conversions (LSB) | 1 at tt, 2 at every corner | 0 | 0 | 0 | 0 | `ramp`, E (run-m-ramp) |
| reference gain error from the bench lines (%) | printed | -0.086 | -0.082 | -0.081 | -0.091 | `ramp`, E (run-m-ramp) |
| fine-to-full ratio error (%) | ±0.5 | 0.0023 | 0.0005 | 0.0023 | 0.0042 | `ratio`, S (run-m-short) |
| ratio error, 16 mismatch samples (%) | ±0.5 at tt | -0.093 to 0.083 | -0.088 to 0.077 | -0.103 to 0.089 | -0.099 to 0.088 | `ratio`, S (run-m-short) |
| ratio sigma, 16 samples (%) | 0.12, own target | 0.051 | 0.048 | 0.056 | 0.055 | `ratio`, S (run-m-short) |
| refbuf_low loop gain (dB), phase margin (deg) | 60 own, 55 | 71.3, 89.8 | 72.0, 94.9 | 67.9, 91.4 | 70.6, 82.2 | `refbuf`, S (run-m-short) |
| refbuf_high loop gain (dB), phase margin (deg) | 60 own, 55 | 81.0, 85.0 | 84.2, 81.5 | 75.6, 89.5 | 74.2, 79.0 | `refbuf`, S (run-m-short) |
| replica bias loop phase margin (deg) | 55, own row | 72.9 | 74.0 | 76.8 | 72.5 | `refbuf_bias`, S (run-m-short) |
| comparator noise, estimate from .noise (uV rms) | 200 at ss_hot | 102.0 | 85.7 | 117.9 | 118.7 | `comparator_noise`, E (run-noise-r) |
| first preamplifier gain | 5, own row | 7.47 | 7.68 | 6.36 | 7.12 | `comparator_noise`, E (run-noise-r) |
| comparator decision time (ns), wrong decisions | 0 wrong | 0.74, 0 | 1.22, 0 | 1.16, 0 | 0.62, 0 | `comparator`, E (run-m-short) |
| comparator residual offset, 16 samples at tt (uV) | ±800, own row | -462 to 714 | | | | `comparator_offset`, E (run-m-offset) |
| fine-reference residue at the latch (LSB) | 0.1, own row | 0.054 | **0.112** | **0.151** | 0.066 | `fine_settle`, E (run-m-blocks) |
| fine trials against coarse trials (LSB) | printed | +0.03 | +0.12 | +0.15 | +0.06 | `sampling`, E (run-m-blocks) |
| fine group recovery at reconnection (ps) | 500, own row | 79 | 222 | 199 | 55 | `sampling`, E (run-m-blocks) |
| bias start-up (us) | 2 | 0.124 | 0.139 | 0.168 | 0.091 | `startup`, S (run-m-blocks) |
| reference start-up, every device current (us) | 2, own row | 1.38 | 1.68 | 1.77 | 1.20 | `refbuf_startup`, S (run-m-blocks) |
| power, supply and reference (mW) | 1.0 at tt | 0.901 | | | | `power`, E (run-m-power) |
| array ratio, fine array against 32 coarse LSB units (%) | ±0.5 | 1.4e-5 | 3.3e-5 | | 2.2e-6 | `make array-check`, E (CI run of 53e8ec9) |

Bold figures miss their limit, and each stands in `signoff/pending` with its reason and its recorded attempts under `runs/attempts/`. The six ramp inputs sit half an LSB above the edge of their last trial (129.5, 257.5, 341.5, 513.5, 682.5 and 769.5 LSB), so a trial error of half an LSB moves a code. The power bench runs the synthesised logic on the kit's standard cells on transistors and converted 341 and 682 exactly. Of the power, 0.874 mW comes from the supply and 0.027 mW from the reference. The comparator offset is met on its 16 fixed draws (sigma 350 uV), but the same comparator read -881 to 841 uV (sigma 503 uV) on the draws it got before the reference and fine-driver devices were added, so its margin is thin (doc/notes/comparator-residual-offset.md).

The comparator benches hold the extracted array and, in comparator_noise and comparator_offset, the real top_switch cell. The decision bench (`comparator`) still resets the top plates with a small PMOS device instead of top_switch. With the 20 um switch of the cell, the top-plate difference stood 0.2 to 0.3 mV off after a ±200 mV trial, so two of the 0.2 mV inputs that follow reached the comparator with the wrong sign (doc/notes/comparator-noise-bench.md). Why the switch leaves that charge has not been run down yet, and the ramp bench, which holds the cell, converts exactly.

The array's own row (array_ratio in `signoff/cdac.toml`) cannot be judged by signoff yet, because the locked row does not say that the array has no supply. `make array-check` runs the same bench on the same extraction in plain ngspice at the three corners, and CI runs it too. DRC, LVS and the planted layout fault pass in `signoff run signoff/cdac.toml`.

The corner crossings (slow and cold, fast and hot at 1.08 V, slow transistors with fast passives and the reverse), and the ramp and trial timing with a 45% clock high phase at ss_hot and ss_cold, are recorded in `runs/crossings/results.txt` by `make crossings`.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, tclsh and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default). The plots in `doc/plots` are drawn with gnuplot, outside CI. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine, these two commands do all the set-up themselves:

    make ramp-tt     # builds the netlists, the layout, the RTL and model images and the routed logic, then runs the ramp bench at tt
    make test        # the tcltest suite of the measurement scripts

`bash .ci/run` installs the Debian packages it uses, builds everything from source, runs the tests and the array check, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` and the time of every stage. In a fresh-clone run of commit 3de5a96 with the shared folder beside it and an empty HOME, both configurations ended SIGNOFF OPEN and the sign-off stage took 694 s on 8 cores.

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
| `model/` | the real-number model, its testbench, the logic bench and the reset test |
| `flow/` | the OpenROAD flow of the logic, its SDC, and the routed netlist's conversion to SPICE |
| `signoff/` | configurations, the copied lock and the pending list |
| `runs/` | recorded mismatch and crossings runs, and the attempts at rows still missed |
| `tests/` | tcltest files, `cases/` and the planted `faults/` |
| `doc/` | datasheet, design review table, design notes, and `plots/` with the scripts that draw them |
