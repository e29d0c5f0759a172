# Place and route of sar_logic

sar_logic goes through the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2) from the RTL to detailed routing, fill and the final reports. `make flow` runs it, and `make all` includes it. It reads `flow/config.mk` and `flow/sar_logic.sdc`, writes everything under `build/flow`, and takes two to three minutes on two cores. Any change to the RTL or a file of the flow reruns it from synthesis. The flow fails the build when a step of ORFS fails. A layout with route violations or negative slack still builds, and the `flow` bench then fails its rows.

| File | Contents |
|---|---|
| `flow/flow.mk` | the `flow` target, and the conversion of the routed netlist to SPICE |
| `flow/config.mk` | ORFS configuration |
| `flow/sar_logic.sdc` | clock, derates, port delays and loads |
| `flow/make_tracks.tcl`, `flow/fastroute.tcl` | routing tracks and the global router's layer adjustment |
| `flow/corner_slack.tcl` | worst setup and hold slack of each corner after extraction (`6_corner_slack.rpt`) |
| `flow/netlist_spice.tcl` | the routed netlist as a SPICE subcircuit of kit cells |

## Corners and repair

Every step times two corners at once, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), so that setup and hold are repaired together (`CORNERS = slow fast` with `SLOW_LIB_FILES` and `FAST_LIB_FILES`). Timing repair aims at 0.1 ns of setup and hold slack. The SDC sets a 5% derate on every delay (`set_timing_derate -early 0.95 -late 1.05`), in every step. The final figures are timed on the parasitics that OpenRCX extracts from the routed layout.

The clock tree leaves hold eight registers at most (`CTS_CLUSTER_SIZE`), because Liberty's fanout limit of 8 applies to the tree too. The platform's routing tracks miss the cells' grid, so the flow lays its own at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and the global router keeps 30% of each layer free for the detailed router. Fill cells are `sg13g2_fill_1` and `sg13g2_fill_2` only.

## Port constraints

The clock is 64 MHz (15.625 ns) on `clk`. The analog side fixes the port budgets.

| Ports | Delay | Reason |
|---|---|---|
| `dec` in | max 11.72 ns, min 7.81 ns | The latch fires at the falling edge, so dec cannot change before half a period. The comparator gets the first half of the low phase, three times its slowest decision time (1.22 ns at ss_cold), and the logic the second half. |
| `rst_n`, `test_mode` in | max 7.81 ns, min 0 | driven by logic of the same clock outside the converter, half a period each |
| DAC lines, `sample`, `track`, `comp_en`, `fine_en` out | max 14.125 ns, min 0 | They must reach the drivers within 1.5 ns of the rising edge. With the RTL logic, `trial_timing` at ss_cold and a 45% high phase put the second preamplifier right 3.0 ns before the latch fires (`make crossings`, `runs/crossings/results.txt`), and the logic may take half of that margin. |
| `code`, `valid`, `test_bit`, `test_phase` out | max 7.81 ns, min 0 | taken by logic of the same clock outside, half a period each |

The DAC lines are loaded with 20 fF (one driver input and about 100 um of wire), the four phase lines with 50 fF, and the result lines with 10 fF. The inputs are driven by `sg13g2_buf_1`. There is no clock uncertainty, because the DAC budget counts from the edge that launches the lines and the register-to-register paths have over 10 ns of slack.

The DAC lines are decoded from registers by a multiplexer between the conversion and the test frame, so the path from the test-frame registers (`stepped`, `type_b`, `testing`) through that decode to an output is the critical one. Its clock tree latency (0.36 ns), clock-to-output (0.32 ns), decode and output buffer take 1.45 ns at the slow corner. This sets the setup figure below, and the flow's repair could not shorten it further. With a 0.1 ns clock uncertainty in the SDC the slack was negative, and neither a denser nor a sparser core nor a larger repair margin made it positive (runs/attempts/flow_setup_slack-1.md). The decode gates take 0.56 ns of the final worst path.

Registering the DAC lines from the next state takes the decode off that path, and was tried (commit 8527ea7). The flow then gave 0.4024 ns of setup slack (slow; fast 1.0432) and 0.1753 ns of hold slack (fast), with no route violation, but the layout grew from 277 to 326 cells, and the power bench on that routed netlist read 1.0396 mW at tt (supply 1.0124, reference 0.0272), over the power row's 1.0 mW (`signoff sim signoff/hingeref_sar.toml power --corner tt -j 1 --out build/run-power`, 51 minutes). The RTL keeps the decode, so the setup slack stays thin.

## Results

`signoff sim signoff/hingeref_sar.toml flow --corner tt --out build/run-flow` on the flow's layout (the bench reads the reports of `make flow` and reruns it when they are stale):

| Figure | Value | Row |
|---|---|---|
| route violations after detailed routing | 0 | flow_violations, at most 0 |
| worst setup slack, slow and fast (ns) | 0.0464 (slow; fast 0.9085) | flow_setup_slack, at least 0 |
| worst hold slack, slow and fast (ns) | 0.1901 (fast; slow 0.4554) | flow_hold_slack, at least 0 |

The layout holds 277 cells (4345 um2, 51% of the core) on a die of 128.6 um by 128.6 um, with 0.92 pF of extracted wire capacitance. Every run of the flow on these inputs made here gave the same figures, the sign-off in the fresh-clone CI run of 30b5949 included.

## Netlist for the power bench

The power bench simulates the routed netlist on transistors. `flow/netlist_spice.tcl` turns `6_final.v` into `build/flow/sar_logic.spice` with the port order of `spice/sar_logic_cosim.spice`, and adds each net's extracted wire capacitance from `6_final.spef`, lumped to vss. The flow leaves fill cells out of `6_final.v`, and the kit's fill subcircuits are empty anyway. Antenna diodes would stay in and come from the kit's SPICE, but this layout has none. Clock tree load cells leave their output open, and each such output gets a node of its own.

`signoff sim signoff/hingeref_sar.toml power --corner tt -j 1 --out build/run-power` on the routed netlist gave total_mw = 0.978 (supply 0.951, reference 0.027) in 34.6 min and converted 341 and 682 exactly. To see where the rise over the Yosys netlist comes from, the deck of that run was copied and run in plain ngspice with two other views of the logic. The first two rows below ran at the same time, the third alone and later, all on a shared machine and with the schematic leaf cells and extracted array of the power bench.

| Logic in the power bench | total_mw | supply_mw | Wall time |
|---|---|---|---|
| Yosys netlist of the same RTL, 182 cells (the scripts of commit c6cda73) | 0.914 | 0.888 | 16.8 min |
| routed netlist without wire capacitance, 277 cells | 0.964 | 0.937 | 26.7 min |
| routed netlist with wire capacitance, as the bench runs it | 0.978 | 0.951 | 31.8 min |

The cells that the flow adds (clock tree, hold and repair buffers) cost 50 uW, and the wires 14 uW. The power row keeps 22 uW of margin. The bench now takes about twice as long as with the Yosys netlist, so its `minutes` is 90.

The figures above come from the power bench as it was then, one ngspice run of the whole converter. It now runs the routed logic alone beside a converter run with the RTL logic (power-bench.md).
