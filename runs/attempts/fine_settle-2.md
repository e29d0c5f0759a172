# fine_settle, attempt 2: fine arrays floating in the coarse trials

Design: the fine arrays float from cycle 4 through the five coarse trials and reconnect at the first fine trial (fine_driver float state, sar_logic fine_en), the reference buffers are folded-cascode amplifiers on the rppd replica bias, the array is drawn and extracted, and every cell carries its wire estimates. The bench floats the arrays, steps the top plates by a coarse group and back to one coarse unit above or below their level at the float, and reconnects with fine group 16 set.

Command: `signoff sim signoff/hingeref_sar.toml fine_settle sampling --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-fs`

| Corner | residue_lsb | after a coarse step | after the reconnection |
|---|---|---|---|
| tt | 0.064 | 0.049 | 0.064 |
| ss_cold | 0.059 | 0.029 | 0.059 |
| ss_hot | 0.097 | 0.046 | 0.097 |
| ff_hot | 0.161 | 0.068 | 0.161 |

Missed at ff_hot. The coarse kick is gone, and what is left is the recovery from the reconnection with the top plates one coarse unit away from their level at the float. The same bench on the first-cut buffers, with the schematic array and without the reference's new wire estimates, read 0.046 LSB at ff_hot (doc/notes/fine-array-float.md). Which of those three differences slows the recovery at the fast corner has not been separated by a run.
