# hingeref-sar

hingeref-sar is a 10-bit, 4 MS/s fully differential SAR ADC for the I/Q baseband of a sub-GHz receiver, built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 85 C). The bench supplies the reference (vrefp = 1.0 V, vrefn = 0.2 V), so the full scale is ±0.8 V differential and one LSB is 1.5625 mV. A 64 MHz clock gives 16 cycles a conversion.

The DAC uses the scaled-reference technique. Each side has a coarse array of 32 cap_cmim units that samples the input on its bottom plates and resolves the upper five bits against the full reference, and a fine array of 32 identical units on the same top plate that resolves the lower five bits against a reference scaled by exactly 1/32. The fine reference is made by two folded-cascode Miller buffers, biased from an rppd replica of the ladders, that copy a 0.3 V span of one rppd ladder onto a second ladder, whose taps 11 and 13 give vfn and vfp. Buffer offset therefore scales the span instead of setting the fine step. Outside the fine trials the fine arrays of both sides rest on vfm, the midpoint of the scaled reference, where the kicks of the two sides cancel, so no coarse step reaches vfp or vfn and the top plates carry the same capacitance in every trial. A comparator offset is then a plain offset rather than a step at every 32nd code. In the fine trials the two coarse terminations are tied together by `term_switch`, which adds the half coarse unit that the fine code's range around vfm needs. Both arrays of a side are one drawn cell (`cdac`), and every bench that holds it simulates its extraction. A real-number SystemVerilog model of the converter, driven by the product's own `sar_logic`, takes its parameters from block runs at each corner and gives the SNDR, SFDR and linearity that no transistor run can show in CI time. A production test mode measures the reference ratio with no precision source. The user's view, with the frame timing and the test mode, is in the [datasheet](doc/datasheet.rst).

![Drawn array](doc/cdac_layout.png)

## Block diagram

```
 vinp -> bootstrap_switch -> cdac P (32 coarse + 32 fine) -- top_p --+
 vinn -> bootstrap_switch -> cdac N (32 coarse + 32 fine) -- top_n --+--> comparator --> sar_logic --> code[9:0], valid
            coarse_driver (vrefp, vrefn), fine_driver (vfp, vfn, vfm)    preamp1, offset_store, preamp2,
 vrefp, vrefn -> ladder_full -- tap 12: vcm --> top_switch               strongarm, sr_latch, latch_clock
                 tap 4 -> refbuf_low  --+
                 tap 10 -> refbuf_high -+-- ladder_fine -- taps 11, 12, 13: vfn, vfm, vfp
 term_switch ties the coarse terminations of P and N in the fine trials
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
| valid | output | high for one cycle a frame while code is stable, from the 13th frame after reset (start-up hold) |
| test_bit, test_phase | output | raw decisions of the ratio search and the frame type, in test mode |

## Results

Every figure below comes from the sign-off run of the fresh-clone CI run of commit 5bc2460 (`signoff run signoff/hingeref_sar.toml`, in `.ci/run`), which ended SIGNOFF PASS with nothing pending. M marks the real-number model on parameters from transistor runs of the same corner, E a transistor run with the leaf cells as schematics and the capacitor array extracted from its layout, S a schematic run that does not hold the array, and L the logic. The [datasheet](doc/datasheet.rst) has the converter's other rows.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench, view |
|---|---|---|---|---|---|---|
| SNDR, -1 dBFS at 1.903 MHz (dB) | 56 | 59.36 | 59.60 | 59.15 | 58.99 | `model`, M |
| SFDR (dB) | 70, stretch | 73.30 | 73.60 | 73.46 | 73.21 | `model`, M |
| largest abs(DNL) (LSB) | 0.5, stretch | 0.390 | 0.357 | 0.317 | 0.345 | `model`, M |
| model against transistor codes (LSB) | 1 | 0 | 1 | 0 | 0 | `model`, M and E |
| top-plate agreement, model against transistors (LSB) | 0.1, own row | 0.0388 | 0.0339 | 0.0444 | 0.0519 | `model`, M and E |
| step at a coarse boundary from the offset at 3 sigma (LSB) | 0.1, own row | 0.000 | 0.000 | 0.000 | 0.000 | `model`, M |
| ramp error, six conversions (LSB) | 1 at tt, 2 at every corner | 0 | 1 | 0 | 0 | `ramp`, E |
| fine-to-full ratio error (%) | ±0.5 | 0.0023 | | | | `ratio`, S |
| coarse against fine attenuation (%) | 1, own row | 0.128 | 0.126 | 0.093 | 0.215 | `sampling`, E |
| largest trial error of the sampling bench (LSB) | 0.25, own row | 0.069 | 0.075 | 0.047 | 0.078 | `sampling`, E |
| fine-reference residue, weighted (LSB) | 0.1, own row | 0.028 | 0.057 | 0.071 | 0.016 | `fine_settle`, E |
| comparator noise, estimate from .noise (uV rms) | 200 at ss_hot | 98.6 | 82.5 | 114.0 | 114.9 | `comparator_noise`, E |
| power, supply and reference (mW) | 1.0 at tt | 0.989 | | | | `power`, E with the routed logic |
| test frame move against prediction (fine steps) | 0.25 at tt, own row | 0.021 | | | | `test_frame`, E |
| logic bench failures, unknown outputs after reset | 0, 0 at tt | 0, 0 | | | | `logic`, L |
| route violations, setup and hold slack (ns) | 0, 0, 0 at tt | 0, 0.0986, 0.1832 | | | | `flow`, L |

The DNL and SFDR rows are stretch rows, printed and gating nothing. The DNL edge search runs at the ratio bound with the lower SNDR; at tt the two bounds tied at 59.36 dB in this run and the search took the low bound (0.390 LSB), where an earlier run at tt took the high bound (0.343 LSB). Of the power, 0.961 mW comes from the supply (0.810 mW analog, 0.150 mW for the placed and routed logic on kit cells with its extracted wire capacitance) and 0.028 mW from the reference. The bench runs the converter with the RTL logic and the routed logic alone side by side on the same frames and checks the one against the other. On the same frames one whole-converter run with the routed logic on transistors (E, `tclsh benches/power.tcl whole` through runs/power/power_whole.toml on the circuits of 7ae10f9) read 0.993 mW, 0.4% more, so the power row keeps less margin than the bench shows (doc/notes/power-bench.md). After every reset the converter runs 12 frames of a start-up hold before its first conversion; `make powerup` shows the first valid code exact at ss_cold from a supply ramp (doc/notes/startup-hold.md).

The comparator decision bench (`comparator`) resets the top plates with the converter's own `top_switch` and starts each frame's first trial only once both switches are off (source-gate voltage of 0.2 V or less). The 0.2 to 0.3 mV that an earlier version left on the plates came from the bench, whose first input arrived while the switch still conducted (doc/notes/comparator-noise-bench.md).

The array's own row (array_ratio in `signoff/cdac.toml`) is judged by `signoff run signoff/cdac.toml` on the extracted array, with DRC, LVS and the planted layout fault.

Four planted faults are `[[fault]]` entries, each a patch that the sign-off applies to a copy and whose row must then fail: the first preamplifier's loads drawn at a quarter of their length (`preamp1_short_load`, caught by comparator_noise), vfp taken from the wrong tap of ladder_fine (`ladder_fine_tap`, caught by ratio at every corner; one model-bench run at tt on a patched copy of 79d4a95 took the model's SNDR from 59.10 to 40.19 dB, doc/notes/model.md), the test mode's null search started one code below mid-code (`null_search_start`, caught by logic_bench), and a fine unit wired to a coarse group in the drawn array (`cdac_f1_on_c1`, caught by LVS).

The corner crossings (slow and cold, fast and hot at 1.08 V, slow transistors with fast passives and the reverse), and the ramp and trial timing with a 45% clock high phase at ss_hot and ss_cold, are recorded in `runs/crossings/results.txt` by `make crossings` on commit 948247a, where every row was met and the ramp read at most 1 LSB.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, tclsh and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default). The plots in `doc/plots` are drawn with gnuplot, outside CI. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending list.

On a fresh machine, these two commands do all the set-up themselves:

    make ramp-tt     # builds the netlists, the layout, the RTL and model images and the routed logic, then runs the ramp bench at tt
    make test        # the tcltest suite of the measurement scripts

`bash .ci/run` installs the Debian packages it uses, builds everything from source, runs the tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` and the time of every stage. In a fresh-clone run of commit 5bc2460 with the shared folder beside it and an empty HOME, both configurations ended SIGNOFF PASS, every planted fault was caught and nothing was pending. The build took 135 s and the sign-off stage 2878 s on 8 cores, about 50 minutes in all (one other ngspice run shared the machine for its first 7 minutes), against the 30 minute aim. The ramp runs set that length now: the ramp bench and the model bench's own transistor ramp took 24 to 32 minutes a corner on the loaded machine, and the power bench 19 minutes.

Two longer runs stay out of CI, and their output is committed:

    make mismatch    # the ratio with 16 fixed-seed samples at every corner, into runs/mismatch/ratio.txt
    make crossings   # each block's shortest bench at the corner crossings, into runs/crossings/results.txt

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
