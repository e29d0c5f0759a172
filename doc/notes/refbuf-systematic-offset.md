# Reference buffer systematic offset

The ratio error of the scaled reference is the difference of the two buffer offsets over the 0.3 V span, so 0.3 mV of combined offset is already 0.1%.

## First cut

The output device of each buffer was 7.25 load units at the load's own length, so n1 tracked the mirror's diode node only while the output device carried 7.25 times the first-stage bias. It carries the ladder_fine current plus its own sink. The constant-gm bias moves 2.5 times over the corners, while the ladder current moves only 1.2 times with the rppd sheet resistance. With 45 dB of loop gain the offsets reached -0.52 to +0.94 mV and added instead of cancelling, and the ratio bench read -0.36% at ss_cold and +0.43% at ff_hot. An earlier version with a short output device read -0.51% and +0.50%.

## Fix

Every current in the buffers now comes from refbuf_bias. It holds tap10 (0.7 V from the bench reference) across about 70 kOhm of rppd with a small OTA and a PMOS master (M6), so the unit current of 10 uA at tt scales with 1/R of the same rppd as the ladders. The tails, fold sinks, cascode branches and output sinks are copies of that unit, and the ladder current is 6.25 units at every corner. Each buffer's output device is sized to carry its current at the same Vsg as its PMOS mirror, so n1 sits within a few mV of the mirror's diode node at every corner, and the remaining difference is divided by a first-stage gain in the thousands.

The replica loop is a feedback amplifier of its own. Its dominant pole is the 5.4 pF cap_cmim on pbias, and the refbuf_bias bench (schematic) gives 70.6 to 75.8 degrees of phase margin and 42.9 to 47.5 dB of loop gain over the four corners. The OTA's own offset moves the unit current by well under 1%, which only scales the bias.

The ratio bench, schematic, now reads:

| Corner | Ratio error (%) | offset_low (mV) | offset_high (mV) | Supply (uA) |
|---|---|---|---|---|
| tt | 0.0023 | -0.0065 | 0.0010 | 245.7 |
| ss_cold | 0.0005 | -0.0025 | -0.0007 | 213.5 |
| ss_hot | 0.0026 | -0.0092 | -0.0010 | 222.2 |
| ff_hot | 0.0042 | -0.0091 | 0.0056 | 284.9 |

The supply current at tt rose by 97 uA over the first cut (148.5 uA), most of it in the folded stages and the replica bias.

## Start-up

The reference now comes up more slowly than the first cut did. The refbuf_startup bench (schematic) ramps the supply from 0 in 100 ns and reads the time until the replica voltage, both ladder ends and vfp - vfn stay within 2%: 2.70 us at tt, 4.12 us at ss_cold, 2.88 us at ss_hot and 2.61 us at ff_hot, against 0.37 us for the first cut at tt. Three things set it. The 5 uA OTA slews pbias down across its 5.4 pF, the nbias line carries about 100 pF of long-channel gates charged by one unit, and n1 of each folded stage slews through 5 uA cascode branches into the 10.8 pF Miller capacitor. Doubling the OTA current saved 0.4 us at tt but cost phase margin in the replica loop and power, so it was not kept. No row limits the reference's start-up. The bias_startup row (bias currents) still reads 0.104 us at tt.
