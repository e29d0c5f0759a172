# Comparator first-stage gain

The first preamplifier is an NMOS pair of 40/0.25 um on a 160 uA tail (16 units on vbn), with rppd loads and a PMOS bleed past each load. The bleed is five units of the bias cell's own vbp diode (20/1 um, five fingers), so it carries a fixed share of the tail at every corner, about 50 of the 84 uA a side at tt. The loads then carry only the rest, and they can be 9.4 kOhm (2 x 72 um) for the same drop that 5.2 kOhm gave without the bleed. The row comparator_gain asks for at least 5 at every corner, because the residual offset and the noise referred to the input are divided by it.

## Why the load alone cannot do it

The stage gain is gm over the sum of the load conductance, the pair's gds and the bleed's gds. At L = 0.25 um the pair's gds is as large as the load conductance (about 100 uS at tt), and it grows quickly once the pair's Vds falls towards its saturation voltage. The input common mode is vcm, 0.8 V, so the tail sits at 0.34 to 0.47 V, and whatever the load drops comes out of the pair's Vds. With the constant-gm bias, the drop I x R grows where the mobility is low (85 C) and where rppd is low (bcs, more current), and the supply is lowest at 1.08 V. The first-cut stage (5.2 kOhm, no bleed) therefore gave 4.59 at ss_hot, and at the crossing ff, 1.08 V, 85 C (bcs passives) the pair was in triode with 107 mV across it and the gain was 2.89. A longer load makes this worse, since it only takes more of the pair's Vds.

The bleed takes a fixed share of the current out of the load, so the load can grow without a larger drop. Because the bleed and the tail both come from the one bias cell, the share holds at every corner, and gm times the rppd load still tracks as the constant-gm bias intends.

## Results

The comparator_noise bench prints the gain and the stage's operating point in the storage phase. The four corners come from `signoff sim signoff/hingeref_sar.toml comparator comparator_noise --corner tt,ss_cold,ss_hot,ff_hot -j 1 --out build/run-a3-final`, the crossings from `signoff sim runs/crossings/crossings.toml comparator_noise --corner ff_hot_low,ss_bcs_hot,ff_wcs_cold -j 1 --out build/run-a3-cross`. Both are schematic runs with the extracted array and the top switches as load.

| Corner | first_gain | input_uv | Tail (uA) | Bleed a side (uA) | Pair Vds (V) | Bleed Vsd (V) |
|---|---|---|---|---|---|---|
| tt | 7.47 | 101.7 | 167.7 | 50.5 | 0.48 | 0.31 |
| ss_cold | 7.68 | 85.5 | 97.1 | 29.7 | 0.54 | 0.19 |
| ss_hot | 6.36 | 117.6 | 161.0 | 49.7 | 0.37 | 0.32 |
| ff_hot | 7.12 | 118.3 | 261.0 | 78.1 | 0.40 | 0.45 |
| ff, 1.08 V, 85 C, bcs (ff_hot_low) | 5.97 | 131.0 | 235.6 | 70.8 | 0.22 | 0.40 |
| ss, 1.08 V, 85 C, bcs (ss_bcs_hot) | 6.26 | 127.9 | 208.1 | 65.2 | 0.37 | 0.33 |
| ff, 1.32 V, -40 C, wcs (ff_wcs_cold) | 9.26 | 77.2 | 131.5 | 37.6 | 0.60 | 0.29 |

The lowest gain is at the fast, hot, low-supply crossing, where the pair still has 0.22 V across it. At ss_cold the bleed has only 0.19 V across it, the smallest margin to its saturation voltage. The sizes were chosen in a sweep on the first form of the bench, with ideal 2.6 pF loads (scratch runs, not kept). There, six units with 2 x 84 um loads left the bleed 0.16 V at ss_cold with twice the gds, and five units with 2 x 80 um loads left the pair 0.21 V at the fast crossing against 0.24 V with 2 x 72 um. Five units and 2 x 72 um sit between the two limits.

The first attempt with a bleed (runs/attempts/comparator_gain-2.md) fed it from a local mirror inside preamp1, an NMOS unit on vbn into a PMOS diode, and the whole converter then found no operating point at ss_cold. The bleed now takes vbp from the bias cell through a new port of preamp1 and of the comparator, so preamp1 has no internal bias node. With this design the ramp bench converts its six points as it did before at all four corners, exactly at tt, ss_cold and ss_hot and with the known one code low on the first three points at ff_hot, and no operating point needs ngspice's transient fallback (runs/attempts/comparator_gain-3.md).
