# comparator_offset, attempt 3: as attempt 2 without the first-stage bleed

Design: the latch and second preamplifier of attempt 2, with the first preamplifier back to 5.2 kOhm loads (gain 5.29 at tt).

Command: `signoff sim signoff/hingeref_sar.toml comparator_offset comparator_noise comparator --corner tt --samples 16 -j 3 --out build/run-cmp16` (schematic)

Result: sigma 492 uV, 16 values from -939 to 1170 uV, two samples outside ±800 uV. The residual is the second preamplifier's offset over the first stage's gain, divided once more by the storage capacitors against the second preamplifier's gates (doc/notes/comparator-residual-offset.md), so it follows the first-stage gain.
