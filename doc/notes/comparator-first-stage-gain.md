# Comparator first-stage gain at ss_hot

With the comparator benches on the IP's own bias and reference, the first preamplifier gave a gain of 5.29 at tt, 5.45 at ss_cold, 4.59 at ss_hot and 5.09 at ff_hot (comparator_noise bench, schematic), against the 5 that the offset budget assumes. The first cut had measured it on an ideal 10 uA bias, which hid how the constant-gm bias moves the stage current over the corners.

## Cause

At 85 C the input pair has a lower threshold and a lower gm/Id (about 13 against 18 at -40 C). The tail sits near 0.38 V for an input common mode of 0.8 V, and a larger drop across the load pushes the pair into triode. A longer load alone therefore does not help: at ss_hot a 3.9 kOhm load instead of 2.9 kOhm dropped the gain from 4.5 to 0.8 in the first cut.

## Status

A PMOS bleed past the loads, biased by a local mirror inside preamp1, lifted the gain to 6.82 at tt, 7.33 at ss_cold, 5.74 at ss_hot and 6.39 at ff_hot (runs/attempts/comparator_gain-2.md). The whole converter's operating point at ss_cold then failed, and the local mirror alone was enough to make it fail, so the bleed was taken out again. The stage is back to the first cut, and the project's row comparator_gain (at least 5 at every corner) is missed at ss_hot with 4.59. It stands in signoff/pending with its two recorded attempts. The next attempt is a bleed biased from a port of the comparator, so that no new high-impedance node is left for the solver inside preamp1.
