# comparator_gain, attempt 2: PMOS bleed past the loads

Design: two PMOS devices of 12/2 um, three units of a local mirror (an NMOS unit on vbn into a 4/2 um PMOS diode), bleed 30 of the 80 uA a side past loads of 2 x 64 um (8.3 kOhm).

Command: `signoff sim signoff/hingeref_sar.toml comparator_noise --corner tt,ss_cold,ss_hot,ff_hot -j 4` (schematic)

| Corner | first_gain | input_uv |
|---|---|---|
| tt | 6.82 | 100.4 |
| ss_cold | 7.33 | 82.9 |
| ss_hot | 5.74 | 116.8 |
| ff_hot | 6.39 | 117.6 |

The row was met, and the comparator bench made no wrong decision at the four corners. In the whole converter, though, the operating point at ss_cold failed (gmin stepping, source stepping and the transient fallback all failed, every node at nan), with the drawn array and with the schematic one alike:

`signoff sim signoff/hingeref_sar.toml ramp --corner ss_cold -j 1`

The first-cut preamp1 in the same converter converged, and so did the bleed with its devices made almost nothing (0.5 um) as long as the local mirror stayed, so the local mirror is what the solver could not get through. `.option rshunt=1e12`, more gmin and source steps, more iterations, a lower gmin and nodesets on vbn and vbp did not help. The bleed was taken out again, because the ramp rows at ss_cold come first. A bleed biased from a port of the comparator rather than from a local mirror is the next attempt.
