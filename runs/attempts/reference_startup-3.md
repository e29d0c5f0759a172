# reference_startup, attempt 3: four-unit nbias diode with slew clamps in both buffers

Design: attempt 2 (commit 9126685) with the nbias diode and its PMOS source (M7, M8 in refbuf_bias) at four units instead of eight, to save 40 uA. To make up for the slower nbias line, refbuf_low gets the mirror image of the clamps in refbuf_high: two matched PMOS devices (M16 from fa to n1, M17 from fb to nd, 16/1 um, gates on pcasc) that conduct only while the fold nodes are pulled up to the tail, so the input current pulls n1 up instead of the 5 uA mirror branch. Schematic.

Commands:

    signoff sim signoff/hingeref_sar.toml refbuf_startup --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att3-su
    signoff sim signoff/hingeref_sar.toml refbuf_bias --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att3-rbb
    signoff sim signoff/hingeref_sar.toml refbuf --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att3-rb
    signoff sim signoff/hingeref_sar.toml ratio --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att3-ra
    signoff sim signoff/hingeref_sar.toml fine_settle --corner tt,ff_hot -j 2 --out build/run-att3-fs

| Corner | settle_us | voltages only (us) | last current | pm_replica_deg | pm_low_deg | pm_high_deg | gain_low_db | gain_high_db | ratio error (%) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.430 | 0.968 | refbuf_low M8, M9 | 70.8 | 89.5 | 85.1 | 71.3 | 81.0 | 0.0023 | 277.3 |
| ss_cold | 1.692 | 1.146 | refbuf_low M8, M9 | 72.1 | 94.7 | 81.7 | 72.0 | 84.2 | 0.0005 | 242.5 |
| ss_hot | 1.819 | 1.150 | refbuf_low M8, M9 | 75.3 | 91.1 | 89.5 | 67.8 | 75.6 | 0.0023 | 250.4 |
| ff_hot | 1.590 | 1.228 | refbuf_low M12 | 70.2 | 82.0 | 79.0 | 69.5 | 74.2 | 0.0051 | 319.7 |

fine_settle reads 0.052 LSB at tt and 0.099 LSB at ff_hot.

What was learnt: the row is met at every corner, 0.05 to 0.39 us later than with attempt 2, for 41 uA less supply current at tt. The four-unit line leaves less time for the kick that refbuf_high gives tap10, so ss_hot keeps only 0.18 us of margin. A plain ngspice run of the same deck, with the devices listed in another order and without the 10 fF wire estimate on the start node, read 1.53 us at ss_cold instead of 1.69 us, so the figure moves by about 0.15 us with details of the trajectory, and that margin is thin. Attempt 2 is the design kept, and the PMOS clamps were taken out again.
