# Reference start-up

The reference must be working within 2 us of the supply reaching its final value (the reference_startup row). The replica loop in refbuf_bias comes up first and sets pbias, the PMOS unit line. A PMOS unit feeds the NMOS diode that sets nbias, and nbias then turns on the tails and fold sinks of both buffers, whose loops pull the ladder ends to tap4 and tap10.

Three parts of the circuit exist for the start-up alone:

| Cell | Devices | Action |
|---|---|---|
| refbuf_bias | M13, M14, M15 | M13 is a weak load on the start node and M14 pulls it low once the replica carries current. While start is high, M15 pulls pbias down. |
| refbuf_bias | M7, M8 | The nbias diode and its PMOS source run at eight units, so the 100 pF of sink gates on nbias charge quickly. |
| refbuf_high | M13, M14 | Matched NMOS clamps from n1 to fa and from nd to fb, with their gates on ncasc. They conduct only while the fold nodes are collapsed. |

At the working point start sits at 2 to 4 mV and M15 leaks under 6 nA against the 5 uA OTA. The clamps leak 12 nA at ss_hot, 1.3 nA at ss_cold and less at tt and ff_hot. That costs refbuf_high 3 dB of loop gain at ss_hot and nothing measurable in the ratio.

## Bench

refbuf_startup ramps the supply from 0 in 100 ns with the bench reference already present, and reads the drain current of every transistor in refbuf_bias, refbuf_low and refbuf_high, together with the replica voltage, both ladder ends and vfp - vfn. The figure is the time after which the last of them stays within 2% of its operating-point value. The first version of the bench read only the four voltages. That hid the slowest currents, because the loops hold the ladder ends long before the output stage of refbuf_low has settled.

## Cause

On the first folded design the bench with every current gave 6.44 us at tt and 8.57 us at ss_cold, and the voltages alone 2.68 and 4.11 us. The waveforms showed four delays in a row:

1. The 5.4 pF capacitor from pbias to vdd holds pbias at vdd through the supply ramp, so every PMOS unit is off, and the OTA tail (4.8 uA at tt, 2.6 uA at ss_cold) then slews pbias, with several pF of PMOS gate besides the capacitor, down by 0.5 V. The replica only started at 0.6 us at tt and 1.7 us at ss_cold.
2. One PMOS unit charges about 100 pF of long sink gates on nbias, so the nbias diode current settled only at 2.5 us at tt.
3. While the tails come on, the first stages are dead. In refbuf_high the tail is already on while the mirror gate nd, with about 12 pF of PMOS gate, is pulled down by a 5 uA branch, so fa and fb collapse to the tail, n1 can only fall at 5 uA into the Miller capacitor, and top rises slowly. When the mirror finally turns on, the tail jumps and the charge of the 1800 um2 input device kicks tap10, which has 7.5 kOhm of ladder behind it. In the design as it is now, at ss_hot, the tail jumps by 0.3 V and tap10 rises by 107 mV. The replica follows tap10, so pbias and nbias carry the kick too.
4. In refbuf_low, the output sink gate is biased through R3 and driven from n1 through C4. With R3 at 50 kOhm, the loop holds the difference of source and sink currents while their common part relaxes with about R3 C4 (1 + gm13/gm12), close to 1 us, so M12 and M13 settled last, at 6.4 us at tt.

The 5 uA cascode branches of refbuf_low are each the difference of a 20 uA nbias sink and half of a 30 uA pbias tail, so they move four times as much as either, and they are the last currents to settle once the other delays are gone.

## Fix

The start-up pull-down brings pbias close to its working value about 0.3 us after the supply ramp. The eight-unit diode puts eight times the current into a line whose gate area grows by about 1.7 times, so nbias charges four to five times as fast and comes back sooner after the kick (attempt 3 tried four units). The clamps in refbuf_high let the input current pull n1 and nd down, so the mirror wakes earlier and top slews at up to the tail current. R3 in refbuf_low is now 11 um of rppd (about 3 kOhm) instead of 192 um, which shortens the slow mode several times. Together with the diode's own 1/gm, that moves the corner of the C4 path from about 1 MHz to about 5 MHz (an estimate), still far below the fine kicks that C4 is there for. refbuf_low's Miller capacitor C1 is 5.4 pF instead of 10.8 pF, which speeds the slew of its n1 and leaves 82 deg or more of phase margin.

`signoff sim signoff/hingeref_sar.toml refbuf_startup --corner tt,ss_cold,ss_hot,ff_hot -j 2`, schematic:

| Corner | First folded design (us) | Now (us) | Now, voltages only (us) | Last current now |
|---|---|---|---|---|
| tt | 6.44 | 1.38 | 0.95 | refbuf_low M8, M9 |
| ss_cold | 8.57 | 1.68 | 1.16 | refbuf_high M6 |
| ss_hot | 6.68 | 1.77 | 1.19 | refbuf_low M8, M9 |
| ff_hot | 5.75 | 1.20 | 0.98 | refbuf_high M6 |

R3 was 12 um in attempt 2, which read 1.54 us at ss_cold. With 12 um the operating point of the whole converter in the ramp bench failed at ss_cold (gmin and source stepping and the transient operating point all failed), so R3 is 11 um. That operating point is fragile in itself: the reference of commit 198d4d2 with R3 at 190 um instead of 192 um fails in the same way, although R3 carries no DC current (plain ngspice runs of the ramp deck at ss_cold, stopped after the operating point). The ramp bench's own solver settings are not part of the reference.

The late-reference, slow-ramp and power figures below, and the one-change-at-a-time runs under the sampling table, were run with R3 at 12 um, which carries no DC current.

The same bench at the corner crossings (`signoff sim runs/crossings/crossings.toml refbuf_startup --corner ff_hot_low,ss_bcs_hot,ff_wcs_cold -j 2`) reads 1.38, 1.40 and 1.37 us. With the supply ramped over 5 us instead of 100 ns (a plain ngspice run of the same deck at ss_cold and ff_hot), the reference reaches the same working point and settles 0.45 and 0.66 us after the supply.

If the bench reference comes up after the supply, the loop of the start node and M15 holds the replica at 0.18 to 0.36 V, a part of the unit current, until it arrives. In a plain ngspice run of the same deck with the bench reference ramped up at 3 us, at tt, ss_cold and ff_hot, every current was within 2% 1.7 to 1.8 us after the reference reached its value.

The start-up parts cost 72.5 uA of supply current at tt (245.7 to 318.2 uA in the ratio bench), almost all in the eight-unit diode. `signoff sim signoff/hingeref_sar.toml power --corner tt -j 1` reads 0.897 mW against 1.0 mW (0.810 mW before). Attempt 3 (runs/attempts/reference_startup-3.md) saved 41 uA of that with a four-unit diode and clamps in refbuf_low too, but kept only 0.18 us of margin at ss_hot. The faster refbuf_low also lowers the fine-reference residue: `signoff sim signoff/hingeref_sar.toml fine_settle --corner tt,ff_hot -j 2` reads 0.052 LSB at tt and 0.099 LSB at ff_hot (extracted array, schematic reference), against 0.064 and 0.161 LSB before.

## Cost in the conversion

The short R3 has a price in the conversion. The C4 path now drives the sink only above about 5 MHz, so the ladder ends recover more slowly from the kick of the fine arrays' reconnection on the 10 to 100 ns scale. The sampling bench prints the offset of the fine trials against the coarse trials (float_offset_lsb), which grew at every corner while its row (fine_tau) did not move:

| Corner | float_offset_lsb before | float_offset_lsb now | fine_tau_ps before | fine_tau_ps now |
|---|---|---|---|---|
| tt | 0.186 | 0.334 | 73.9 | 73.9 |
| ss_cold | 0.147 | 0.240 | 280.7 | 280.7 |
| ss_hot | 0.222 | 0.320 | 211.1 | 211.2 |
| ff_hot | 0.361 | 0.542 | 53.4 | 53.3 |

Both columns come from `signoff sim signoff/hingeref_sar.toml sampling --corner tt,ss_cold,ss_hot,ff_hot` (extracted array, schematic reference), the first on the reference of commit 198d4d2 and the second on the kept design. Plain ngspice runs of the same deck at tt and ff_hot with one change at a time put it on R3: R3 alone gave 0.311 and 0.518 LSB, the 5.4 pF C1 alone 0.196 and 0.379 LSB, and the clamps of refbuf_high alone 0.185 and 0.360 LSB. With R3 at 24 um and the other changes the offset was still 0.298 and 0.500 LSB, while the start-up reached 1.95 us at ss_hot. At 48 um the start-up already took 2.45 us at ss_cold, because the slow mode of the sink grows with R3. The ramp rows still hold with the kept design: `signoff sim signoff/hingeref_sar.toml ramp --corner tt,ss_cold,ss_hot,ff_hot -j 2` (extracted array, R3 at 11 um) converts all six inputs exactly at tt, ss_cold and ss_hot, and at ff_hot the same three codes as before come out one low (128, 256 and 340), so the error is 0, 0, 0 and 1 LSB as it was. The larger offset leaves less room at the scored inputs, which sit half an LSB above their edges.

A start-up circuit that bypasses R3 only until the buffers have settled, and lets go slowly enough that its charge does not disturb the sink gate, would give back the long R3 in operation. It has not been built.

Attempts: runs/attempts/reference_startup-1.md to -3.md.
