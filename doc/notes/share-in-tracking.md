# share and fine_en high in the first tracking cycle

The logic bench checks that share is high only in the fine trials of a conversion frame (cycles 10 to 14) and that fine_en is low outside them, except in test frames. On commit 4c4a5da both lines are high in cycle 0 of every conversion frame, one cycle into tracking, and the bench counts 113 failures there (`tclsh benches/logic.tcl`, RTL).

The cause is in `rtl/sar_logic.sv`. In a conversion frame both registers take `cycle >= LAST_COARSE`, and in cycle 15 the frame counter is past LAST_COARSE too, so both go high at the edge that ends cycle 15 and low again one cycle later. Before share existed the same term kept the fine arrays connected through tracking on purpose.

In the circuit this ties the P and N coarse terminations together while the bootstrapped switches hold them on vinp and vinn, which loads the input differentially for one cycle, and it takes the fine groups off vfm during tracking. Bounding both terms by the last trial mends it. With `(cycle >= LAST_COARSE) && (cycle < LAST_TRIAL)` in both lines (cycle 14 takes the frame-end branch, so the else branch never sees it) the logic bench gives 0 failures and the reset bench 0 unknown outputs (`tclsh benches/logic.tcl`, RTL, on an uncommitted working copy of 34a99ab with that change), and a copy with the same bound plus the planted null_search_start fault gave 6 failures, so the fault is still caught. The change belongs to the logic and is not committed with the model.

The same bench run moved four of its own inputs from exact code edges to mid-code (0.1, -0.25, 0.25 and -0.3 V, each plus half an LSB). With the shared node in the model, an input exactly on an edge put the top-plate difference at 2e-16 V instead of 0, and the check decided on the last bit of the arithmetic rather than on the logic.
