# Power bench

The power row (`power.total_mw`, at most 1.0 mW at tt) is judged by `benches/power.sp`: the whole converter on transistors with the placed and routed logic of the flow as kit cells and its extracted wire capacitance, averaged over frames 1 and 2 after the warm-up frame 0.

## Start after the hold

After reset the logic runs 12 frames (3 us) of its start-up hold before the first conversion. On kit cells those frames would cost more than the whole present bench, so the bench starts the routed logic where the hold ends, with rst_n high from time zero. The hold ends at the clock edge that takes `held` to 12 and `cycle` from 14 to 15, and there every other register still has its reset value except `type_b`, which the end of the first hold frame clears. `flow/start_state.tcl` reads the flops of the routed netlist (each instance carries its register, bit and reset type, such as `x229_held_2__DFFE_PN0P`) and writes `build/flow/sar_logic_start.ic` at build time, one `.ic` a flop on the slave latch node `net5` of the reset-low `sg13g2_dfrbpq` cells. A register that resets high (PN1) is stored inverted in those cells. The script fails on a flop that names no register of the RTL, a reset type that differs from the RTL's, a bit held twice or not at all, and any other sequential cell (tests/start_state.test). With `cycle` at 15, the first clock edge at 4 ns takes the logic to cycle 0 of frame 0 without moving an output, which is what the reset-held logic does at the same edge, so the frames fall where the harness expects them.

The same deck, started this way at tt on a machine loaded by two other workers, gave total_mw 0.98685 (supply 0.96004, reference 0.02681) and the codes 341 and 682 in 60.8 minutes (`signoff sim` of a copy of this deck on commit 56ee3cc of the attempt below).

## Two runs, not kept

To shorten the bench we tried two runs in one command bench: the converter with the RTL in d_cosim for the analog share, and the routed logic alone on the converter's decisions and the SDC's load estimates for the logic's share. The converter run took 10.2 minutes and gave 0.81047 mW of analog supply power (0.00283 mW of stand-in buffers taken out) and 0.02779 mW of reference, which leaves 0.1486 mW for the logic against the whole run's total. The logic alone, though, is nearly as slow as the whole converter: its first 300 ns took 978 s of analysis, 73% of it in the 326 cells' PSP devices at about 40 timepoints a clock edge. With a 2 ns maximum step it stopped with a timestep too small on `sample` at 535 ns (reltol=1e-3) and at 691.5 ns (reltol=1e-4), at rising clock edges where `sample` does not switch. The two runs would have taken about 50 minutes against 61, so the split was not kept and the bench stays one whole run. Starting the logic run at the averaging window in the state the RTL has there is the next thing to try.
