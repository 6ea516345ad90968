# Hand-over at the slow, cold corner

At ss_cold with 20 uA the thin driver fires several times inside WAKE. The gate starts from the preset ceiling
near 0.8 V and has to creep to its load level near 0.62 V with only the rail's small error to drive the
amplifier, so the rail falls back under the stop after each firing. The row handover asks for the driver's last
stop at least 100 ns before THIN_EN falls, at every corner and load. The wake bench also prints thin_firings.

The row is open. Its best figure with the kept design is 29.5 ns at ss_cold, 20 uA (six firings). Five attempts
were run on the schematic with the wake bench at the three corners, and the last two also with wake_offsets.

| attempt | change | handover at ss_cold, 20 uA | other effect |
|---|---|---|---|
| 1 | second active bleed unit (bleed is off in WAKE) | 29.3 ns | none, as expected |
| 2 | amplifier boost from 3 to 5 times its bias | 20.8 ns | wake peak at ff_hot 1.233 V |
| 3 | preset replica at 1/4 of its width (ceiling current 4 times higher), two bleed units | 225 ns | light_high at ff_hot 1.233 V, wake_offsets 17 ns at ss_cold |
| 4 | as 3 with three bleed units (iq 97 uA at ff_hot) | 226 ns | light_high at ff_hot 1.229 V |
| 5 | IB_PRESET four times higher while PRESET is high only, bleed on the boost gate | 225 ns | wake peak at ff_hot 1.261 V, light_high 1.249 V, wake_offsets peak 1.276 V, handover_offsets -0.20 ns |

Attempts 3 to 5 show the trade that the review foresaw. A ceiling low enough to shorten the gate's travel at
ss_cold carries more than the light-load draw at ff_hot, in WAKE as much as in ACTIVE, because in WAKE the clamp
keeps the pass current above the ceiling's and the amplifier can only add to it. The way out is to end the thin drive once the thick
device carries the load instead of on the rail's level, which needs a sense of the pass current and is left for
a later revision.
