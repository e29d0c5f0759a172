# comparator_offset, attempt 1: first-cut latch and second preamplifier

Design: StrongARM input pair 4/0.13 um, cross-coupled pairs 2/0.13 um, second preamplifier pair 20/0.5 um, first preamplifier with the PMOS bleed and 8.3 kOhm loads (gain 6.82 at tt).

Command: `signoff sim signoff/hingeref_sar.toml comparator_offset --corner tt --samples 16 -j 8` (schematic)

Result: sigma 868 uV, 16 values from -2116 to 1170 uV, against ±800 uV.
