# comparator_offset, attempt 5: 400 fF storage capacitors

Design: attempt 4 with both storage capacitors of offset_store drawn 16.3 x 16.3 um (about 400 fF instead of 200 fF), so the gates of the second preamplifier divide the stored signal less. Same bench and the same mismatch draws as attempt 4.

Command: `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt -j 2 --out build/run-off-cs400` (schematic, extracted array; the row samples 16 times by itself)

| Corner | Samples | Sigma (uV) | Least (uV) | Greatest (uV) | Outside ±800 uV |
|---|---|---|---|---|---|
| tt | 16 | 381 | -613.1 | 573.8 | 0 |

Met, but not kept in the design, because the comparator bench makes two wrong decisions at ss_cold with 400 fF (`signoff sim signoff/hingeref_sar.toml comparator comparator_noise --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-cs400-cmp`), and none at tt, ss_hot and ff_hot. Which trials fail was not looked at, so whether the larger capacitors slow the recovery from the 100 and 200 mV trials is open. With 400 fF the planted fault tests/faults/preamp1_short_load.patch reads 182.4 uV at ss_hot in comparator_noise and passes that row (`signoff sim signoff/hingeref_sar.toml comparator_noise --corner tt,ss_cold,ss_hot,ff_hot -j 2 --out build/run-fault`, preamp1 netlisted from a patched copy), while it still fails comparator_gain at every corner (2.14 to 2.49). With 300 fF the fault read 199.0 uV (run-fault-14.1), and with 200 fF it reads 227.9 uV (run-fault-11.5).

## The same comparator in the merged converter

After the reference start-up and fine-driver designs were merged (commit 7e4f783), the 200 fF design of attempt 4 draws new mismatch values, because new devices come ahead of the comparator in the netlist: `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 2 --out build/run-m-offset` reads -462.4 to 714.3 uV, sigma 350 uV, none outside ±800 uV. The fresh-clone sign-off run of the same circuits judged the row met at 714.3 uV.
