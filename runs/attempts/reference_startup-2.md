# reference_startup, attempt 2: start-up pull-down, faster nbias, slew clamps and a faster sink bias

Design, against the reference of commit 198d4d2 (schematic):

- refbuf_bias: a start-up circuit (M13 to M15) pulls pbias down while the replica carries no current, because the 5 uA OTA alone needs 0.3 to 1.5 us to slew pbias from vdd, where the 5.4 pF capacitor to vdd holds it at power-up. The nbias diode and its PMOS source (M7, M8) run at eight units instead of one, because nbias carries about 100 pF of sink gates and everything in both buffers waits for it.
- refbuf_high: two matched NMOS clamps (M13 from n1 to fa, M14 from nd to fb, 16/2 um, gates on ncasc). They conduct only while the fold nodes are collapsed, so the input current pulls n1 and the mirror gate nd down instead of the 5 uA cascode branches.
- refbuf_low: the DC path to the output sink gate (R3) is 12 um of rppd instead of 192 um, and the Miller capacitor C1 is 5.4 pF instead of 10.8 pF. The sink gate and n1 form a slow mode through C4 whose time constant was about 1 us with R3 at 50 kOhm.

Commands:

    signoff sim signoff/hingeref_sar.toml refbuf_startup --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att2-su
    signoff sim signoff/hingeref_sar.toml refbuf_bias --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att2-rbb
    signoff sim signoff/hingeref_sar.toml refbuf --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att2-rb
    signoff sim signoff/hingeref_sar.toml ratio --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-att2-ra
    signoff sim signoff/hingeref_sar.toml fine_settle --corner tt,ff_hot -j 2 --out build/run-att2-fs

| Corner | settle_us | voltages only (us) | last current | pm_replica_deg | pm_low_deg | pm_high_deg | gain_low_db | gain_high_db | ratio error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.382 | 0.948 | refbuf_low M8, M9 | 72.9 | 89.7 | 85.1 | 71.3 | 81.0 | 0.0023 |
| ss_cold | 1.537 | 1.004 | refbuf_high M6 | 74.0 | 94.8 | 81.6 | 72.0 | 84.2 | 0.0005 |
| ss_hot | 1.773 | 1.187 | refbuf_low M8, M9 | 76.8 | 91.3 | 89.5 | 67.9 | 75.6 | 0.0023 |
| ff_hot | 1.203 | 0.983 | refbuf_high M6 | 72.5 | 82.0 | 79.0 | 70.6 | 74.2 | 0.0042 |

The row is met at every corner, with 0.23 us to spare at ss_hot. fine_settle reads 0.052 LSB at tt and 0.101 LSB at ff_hot, against 0.064 and 0.161 before. The supply current of the reference at tt rose from 245.7 to 318.2 uA (ratio bench), almost all of it in the eight-unit nbias diode.

What was learnt: the last currents to settle are the 5 uA cascode branches of refbuf_low. Each is the difference of a 20 uA nbias sink and half of a 30 uA pbias tail, so it moves four times as much as either. What disturbs them at the end is the input pair of refbuf_high. Its drains collapse while the mirror is still off, and when they recover, the tail jumps by about 0.3 V and the pair's gate charge kicks tap10 (7.5 kOhm of ladder) by up to 110 mV at ss_hot. The replica follows tap10, so pbias and nbias carry the kick and recover with the nbias line's time constant of about 0.25 us.

The ratio bench's 16 samples now give a sigma of 0.048 to 0.056% instead of 0.091 to 0.093%. That is mostly the order of the fixed-seed draws, which the new devices in refbuf_bias shift for every device after them. The same deck in plain ngspice with seeds 1 to 64 at tt gave a sigma of 0.083% before the change and 0.088% after it.

The sampling bench, run afterwards on the same design (`signoff sim signoff/hingeref_sar.toml sampling --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/run-final-sampling`), keeps fine_tau at 73.9, 280.7, 211.2 and 53.3 ps, but the offset of the fine trials against the coarse trials (float_offset_lsb) grew from 0.186, 0.147, 0.222 and 0.361 LSB to 0.331, 0.237, 0.318 and 0.538 LSB. Runs with one change at a time put this on the short R3 (see refbuf-startup.md).

The kept design has R3 at 11 um instead of 12 um, because with 12 um the whole converter's operating point in the ramp bench failed at ss_cold (see refbuf-startup.md). With 11 um, `signoff sim signoff/hingeref_sar.toml refbuf_startup --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-fin-su` reads 1.375, 1.680, 1.768 and 1.204 us, and the refbuf and refbuf_bias benches read the phase margins above to within 0.2 deg.
