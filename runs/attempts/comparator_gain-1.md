# comparator_gain, attempt 1: resistively loaded first stage

Design: the first cut's preamp1, an NMOS pair of 40/0.25 um with 160 uA of tail current from the constant-gm bias and rppd loads of 2 x 40 um (5.2 kOhm).

Command: `signoff sim signoff/hingeref_sar.toml comparator_noise --corner tt,ss_cold,ss_hot,ff_hot -j 4` (schematic, on the IP's own bias and reference)

| Corner | first_gain |
|---|---|
| tt | 5.29 |
| ss_cold | 5.45 |
| ss_hot | 4.59 |
| ff_hot | 5.09 |

Missed at ss_hot. A longer load alone pushes the pair into triode at 85 C and 1.08 V (doc/notes/comparator-first-stage-gain.md).
