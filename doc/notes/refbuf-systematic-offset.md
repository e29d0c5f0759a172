# Reference buffer systematic offset

The ratio error of the scaled reference is the difference of the two buffer offsets over the 0.3 V span, so 0.3 mV of combined offset is already 0.1%.

## First cut

The output device of each buffer was 7.25 load units at the load's own length, so n1 tracked the mirror's diode node only while the output device carried 7.25 times the first-stage bias. It carries the ladder_fine current plus its own sink. The constant-gm bias moves 2.5 times over the corners, while the ladder current moves only 1.2 times with the rppd sheet resistance. With 45 dB of loop gain the offsets reached -0.52 to +0.94 mV and added instead of cancelling, and the ratio bench read -0.36% at ss_cold and +0.43% at ff_hot. An earlier version with a short output device read -0.51% and +0.50%.

## Fix

Every current in the buffers now comes from refbuf_bias. It holds tap10 (0.7 V from the bench reference) across about 70 kOhm of rppd with a small OTA and a PMOS master (M6), so the unit current of 10 uA at tt scales with 1/R of the same rppd as the ladders. The tails, fold sinks, cascode branches and output sinks are copies of that unit, and the ladder current is 6.25 units at every corner. Each buffer's output device is sized to carry its current at the same Vsg as its PMOS mirror, so n1 sits within a few mV of the mirror's diode node at every corner, and the remaining difference is divided by a first-stage gain in the thousands.

The replica loop is a feedback amplifier of its own. Its dominant pole is the 5.4 pF cap_cmim on pbias together with the gates of the PMOS units. With the start-up parts in place (see refbuf-startup.md), `signoff sim signoff/hingeref_sar.toml refbuf_bias --corner tt,ss_cold,ss_hot,ff_hot -j 2` (schematic) gives 72.5 to 76.8 degrees of phase margin and 42.9 to 47.5 dB of loop gain over the four corners. The OTA's own offset moves the unit current by well under 1%, which only scales the bias.

`signoff sim signoff/hingeref_sar.toml ratio --corner tt,ss_cold,ss_hot,ff_hot -j 2` (schematic) now reads:

| Corner | Ratio error (%) | offset_low (mV) | offset_high (mV) | Supply (uA) |
|---|---|---|---|---|
| tt | 0.0023 | -0.0065 | 0.0010 | 318.2 |
| ss_cold | 0.0005 | -0.0025 | -0.0007 | 280.2 |
| ss_hot | 0.0023 | -0.0092 | -0.0019 | 287.3 |
| ff_hot | 0.0042 | -0.0090 | 0.0056 | 364.6 |

The folded stages and the replica bias raised the supply current at tt from 148.5 uA (first cut) to 245.7 uA, and the start-up parts by another 72.5 uA, most of it in the eight-unit nbias diode.

## Start-up

The start-up of the replica bias and the buffers, and the parts added for it, are described in refbuf-startup.md.
