# reference_startup, attempt 1: twice the replica OTA current

Design: the reference of commit 198d4d2 with the tail of the replica OTA (M1 in refbuf_bias) made 2/1 um instead of 1/1 um, so it takes one bias unit (about 10 uA) instead of half of one and slews pbias twice as fast. Everything else unchanged. Schematic.

Commands, on the refbuf_startup bench of commit ac7d2e6, which reads the drain current of every device in refbuf_bias, refbuf_low and refbuf_high as well as the four voltages that the bench read before:

    signoff sim signoff/hingeref_sar.toml refbuf_startup --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att1-su
    signoff sim signoff/hingeref_sar.toml refbuf_bias --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att1

The same commands on the unchanged design (build/run-rsu1 and build/run-rbb0) give the first two columns.

| Corner | settle_us before | pm_replica_deg before | settle_us | voltages only (us) | slowest current | pm_replica_deg | crossover (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 6.44 | 71.4 | 6.15 | 2.27 | refbuf_low M12 | 63.7 | 7.37 |
| ss_cold | 8.57 | 72.9 | 7.72 | 3.08 | refbuf_low M12 | 64.2 | 6.99 |
| ss_hot | 6.68 | 75.8 | 6.44 | 2.50 | refbuf_low M12 | 69.3 | 4.50 |
| ff_hot | 5.75 | 70.6 | 5.59 | 2.44 | refbuf_low M12 | 63.3 | 7.77 |

"Voltages only" is the latest of the replica voltage, both ladder ends and vfp - vfn, which is all the bench read before. On that measure the attempt saves 0.2 to 1.0 us (2.68 to 2.27 us at tt, 4.11 to 3.08 us at ss_cold), close to the 0.4 us that an earlier unrecorded run of the same change gave at tt.

What was learnt: the OTA's slew onto pbias is only the first of three delays in series. The replica loop's phase margin falls by 6 to 9 degrees because its crossover moves up with the OTA's gm, and the row stays missed by 3.6 to 5.7 us. The bench with device currents shows that the last current to settle is the output stage of refbuf_low (M12 and its sink M13), several microseconds after the ladder ends have settled. The change was reverted.
