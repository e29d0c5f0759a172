# Power bench

The power row (`power.total_mw`, at most 1.0 mW at tt) is judged by `benches/power.tcl`: the supply and bench-reference power of the whole converter, averaged over frames 1 and 2 (codes 341 and 682, whose bits alternate) after the warm-up frame 0. The analog blocks are on transistors with the extracted `cdac`, and the logic is the placed and routed netlist of the flow on kit cells with its extracted wire capacitance.

## Two runs side by side

On transistors the routed logic costs more than the analog: its 341 kit cells hold about 3000 PSP devices, and each Newton iteration spends about 22 ms in them alone on this machine. The bench therefore runs two ngspice processes at once, each in its own folder:

- The converter run (`benches/power.sp`) has every analog block on transistors and the logic as the product's RTL in d_cosim, behind the kit buffers of `spice/sar_logic_cosim.spice`. Those buffers take their supply through `vbuffers`, so their current is measured and taken out. It gives the analog's share of the supply power and the bench reference's power, over the window.
- The logic run (`benches/power_logic.sp`) has the routed netlist alone. Every analog line carries the load that `flow/sar_logic.sdc` gives it (50 fF on the phases, 20 fF on each DAC line and on share), and dec is a PWL source with the decisions that the frames' codes give. It gives the logic's share over the same window. dec comes straight from the PWL source, with no driving cell (the SDC gives it a sg13g2_buf_1), so the charge of the logic's dec input is drawn from that source and not counted; in the whole run the comparator's sr_latch supplies it from vdd.

The bench adds the two shares and prints supply_mw, reference_mw and total_mw, with analog_mw, logic_mw and buffers_mw beside them. In the fresh-clone CI run of 5bc2460, with the other benches on all eight cores, the converter run ended after 958 s and the logic run after 1122 s, so the bench took about 19 minutes there against 10.6 minutes on a lighter machine (the run in the table below). The 15 minute aim is not met under that load.

The logic run does not wait for the converter's decisions. In sar_logic each trial decides the inverse of its code bit (dec = 1 clears the bit), the trial of bit b fills cycle 14 - b of its frame, and the latch fires at that cycle's falling edge (`power::decisions` in `benches/measure/power.tcl`). In the converter run at tt dec crossed half the supply 0.74 to 1.13 ns after the falling edge and swung in about 50 ps (26 edges of the first run at tt), so the driven edges start 0.9 ns after it and last 50 ps. After both runs the bench checks:

- both runs averaged over the same window;
- the logic run converted 512, 341 and 682, and the converter run 341 and 682;
- from the first trial of frame 1 on, the converter's dec (written by `wrdata` at every time point and read back as rail-to-rail edges by `power::dec_edges`) makes the same edges as the driven one in the same order, each within 3.9 ns, the half of the low phase that the SDC gives the comparator. The largest difference is printed as dec_offset_ns.

Any failed check, a missing figure or a run that stops fails the bench. Frame 0's code is not checked in the converter run, which starts it from its operating point with the RTL logic just out of reset. In the first run of the bench at tt, with frame 0 at 170.5 LSB, that frame gave 169 (frames 1 and 2 exact), while the whole run with the routed logic below converted 170 there. We have not found the cause. The bench now puts frame 0 half an LSB above mid-scale, where both runs and the CI run of 5bc2460 gave 512, and the logic run is driven with the decisions of 512 there.

## The logic run starts at the window

The logic run covers only the window and the read of frame 2's code. It starts in cycle 14 of frame 0, 15 clock periods into the converter's time, so that its first clock edge is the window's first edge. There every register holds its value at the end of the start-up hold except those of the trials: cycle 14, trial with frame 0's decisions above bit 0 and bit 0 under trial, sample and track low, fine_en, share and comp_en high. `flow/start_state.tcl` writes the .ic lines of those values on the flops of the routed netlist (tests/start_state.test), and dec starts at frame 0's bit-0 decision, which the first edge takes. The logic run's code of frame 0, written at that edge, shows the start state right.

## Time step of the logic run

Copies of the logic deck with the derived decisions of codes 170, 341 and 682 and the SDC loads, run from the end of the hold over the converter's whole 760 ns on a machine with seven other ngspice processes (not committed):

| Transient | Logic power over the window | Codes 341, 682 | Time |
|---|---|---|---|
| trapezoidal, reltol 1e-3, maximum step 200 ps | 0.15383 mW | right | 1091 s |
| trapezoidal, reltol 1e-3, maximum step 1 ns | 0.15332 mW | right | 875 s |
| trapezoidal, reltol 1e-3, maximum step 2 ns | stopped with timestep too small at 691.5 ns | | |

A 1 ns maximum step costs 0.3% of the logic's power (0.0005 mW), so the logic run takes it. Gear integration with reltol 1e-4, as the converter runs, took about twice as long on a 100 ns stretch of a copy without the analog loads (208 s against 95 s) and gave the logic's current within 0.7% of the trapezoidal run.

## Against the whole converter in one run

`tclsh benches/power.tcl whole` runs `benches/power_whole.sp`, the whole converter with the routed logic on the same frames in one ngspice process (as the bench was until this change), started at the end of the hold from `build/flow/sar_logic_start.ic`. It is run by `signoff sim runs/power/power_whole.toml power_whole --corner tt -j 1`.

Both runs below were made at tt on the circuits and netlists of commit 7ae10f9 (the bench run from the working tree just before that commit, which changed only its printed messages), the whole run beside the bench run and up to seven other ngspice processes (folders build/power-whole and build/power-split of the working tree, not committed):

| Run | supply_mw | reference_mw | total_mw | Codes | Wall time |
|---|---|---|---|---|---|
| whole converter, one run, frames 512, 341, 682 | 0.96591 | 0.02681 | 0.99273 | 512, 341, 682 | 5904 s |
| power bench, two runs side by side | 0.96088 (analog 0.81047, logic 0.15041) | 0.02779 | 0.98867 | 512, 341, 682 | 637 s |

The two runs read 0.0041 mW (0.41%) below the whole one: 0.0050 mW less supply power and 0.0010 mW more reference power. A whole run with frame 0 at 170 instead of 512 gave 0.99486 mW (supply 0.9681, reference 0.02676) in 3398 s, so the warm-up frame's code alone moves the figure by 0.2%. Where the remaining supply difference sits, in the logic's share (real analog inputs and the comparator's dec against the SDC loads and a PWL source) or in the analog's (edges of the routed logic against those of the RTL behind kit buffers), is not yet known: a whole run with the logic's supply metered on its own was started and stopped unfinished to free the machine for CI. Until that is known, the bench's figure should be read as up to 0.5% low against the one-run figure, which leaves the power row a margin of 0.7% in the one run (0.99273 mW) against 1.1% in the bench.

## Start after the hold

After reset the logic runs 12 frames (3 us) of its start-up hold before the first conversion. On kit cells those frames would cost more than the whole bench, so the whole run starts the routed logic where the hold ends, with rst_n high from time zero. The hold ends at the clock edge that takes `held` to 12 and `cycle` from 14 to 15, and there every other register still has its reset value except `type_b`, which the end of the first hold frame clears. `flow/start_state.tcl` reads the flops of the routed netlist (each instance carries its register, bit and reset type, such as `x229_held_2__DFFE_PN0P`) and writes `build/flow/sar_logic_start.ic` at build time, one `.ic` a flop on the slave latch node `net5` of the reset-low `sg13g2_dfrbpq` cells. A register that resets high (PN1) is stored inverted in those cells. The script fails on a flop that names no register of the RTL, a reset type that differs from the RTL's, a bit held twice or not at all, and any other sequential cell (tests/start_state.test). With `cycle` at 15, the first clock edge at 4 ns takes the logic to cycle 0 of frame 0 without moving an output, which is what the reset-held logic does at the same edge, so the frames fall where the harness expects them.

## Earlier attempt at two runs

A first split ran the logic alone after the converter, on the converter's own dec trace and from the end of the hold (branch power-split, commit 49e43a0). The two runs one after the other would have taken about 50 minutes against the whole run's 61, and the logic run stopped with a timestep too small at 535 ns and 691.5 ns with a 2 ns maximum step, so it was not kept. The bench above differs in three ways: the runs go side by side because the decisions come from the codes, the logic run covers only the window, and its maximum step is 1 ns.
