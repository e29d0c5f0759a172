# Operating point of the sampling bench

## Symptom

With the real bias and reference in place of the ideal stand-in, the sampling bench at tt (schematic) logged failed dynamic gmin stepping, failed true gmin stepping and failed source stepping, then "Transient op started". The run went on from that transient solution, and at the scored sampling instant, 120 ns later, the fine span was still about 24 mV instead of 25.0 mV, with vfp and vfn both about 12 mV low. Every trial error of the run carried that.

## Cause

The bench starts with sample low, so the top switches and the bootstrapped switches are off and both top plates have no DC path at all.

## Fix

Both top plates get 1 GOhm to vcm, as in the fine_settle bench. The operating point now converges by dynamic gmin stepping at every corner, the reference is settled from the first step, and the bleed moves a top plate by less than 0.1 mV over the run. Starting with sample high instead would leave the bootstrap capacitor floating at the operating point.
