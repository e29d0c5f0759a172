# comparator_offset, attempt 2: larger latch and second preamplifier, first-stage bleed

Design: StrongARM input pair 16/0.52 um, cross-coupled pairs 4/0.26 um, second preamplifier pair 28/0.7 um, wire estimates on the latch and storage nodes, and the first preamplifier with a PMOS bleed and 8.3 kOhm loads (gain 6.82 at tt).

Command: `signoff sim signoff/hingeref_sar.toml comparator_offset comparator_noise --corner tt --samples 16 -j 4` (schematic)

Result: sigma 429 uV, 16 values from -676 to 643 uV, met. The bleed was taken out again because it broke the whole converter's operating point at ss_cold (runs/attempts/comparator_gain-2.md).
