# Hand-over at the slow, cold corner

At ss_cold with 20 uA the thin driver fired several times inside WAKE. The gate starts from the preset ceiling
near 0.8 V and has to creep to its load level near 0.62 V with only the rail's small error to drive the
amplifier, so the rail fell back under the stop after each firing and the last firing ended 17 to 30 ns before
THIN_EN fell. With the divider drawn and extracted it got worse: six or seven firings at every corner, the
handover row at 47 ns (tt, 20 uA) and wake_offset_time at 1.21 us (ss_cold, 20 uA, amplifier -7.5 mV,
comparator +4.5 mV). The row handover asks for the driver's last stop at least 100 ns before THIN_EN falls, and
handover_offsets for a stop before THIN_EN falls with the offsets. The wake decks also print thin_firings.

## Fix

annexrail_wake now pulls the pass gate down while its driver fires. XMASSIST, a 2/16 um NMOS gated by the
driver's own enable ON, sinks some 17 uA from G, so each firing moves the gate about 0.2 V/us towards the load's
level and the thick device takes over within two or three firings. The sink is off whenever the rail is above
the stop, so the amplifier keeps the last word. annexrail_wake gained the port G for it.

| case (wake bench, both blocks extracted) | tt | ss_cold | ff_hot |
|---|---|---|---|
| handover, worst of 0 and 20 uA | 379 ns | 300 ns | 390 ns |
| thin_firings, worst | 2 | 3 | 4 |
| handover_offsets, worst pairing | 164 ns | 18 ns | 79 ns |
| wake_offset_time, worst pairing | 0.524 us | 0.602 us | 0.517 us |

A sink of a quarter of that (0.5/16 um) left handover at 21 ns at ss_cold, and one of half (1/16 um) at 21 ns
at ss_cold with 20 uA, so the size is the smallest of the three that met every row.

## Attempts before the assist

These kept the hand-over on the amplifier's side and were run on the schematic (wake bench, three corners).

| attempt | change | handover at ss_cold, 20 uA | other effect |
|---|---|---|---|
| 1 | second active bleed unit (bleed is off in WAKE) | 29.3 ns | none, as expected |
| 2 | amplifier boost from 3 to 5 times its bias | 20.8 ns | wake peak at ff_hot 1.233 V |
| 3 | preset replica at 1/4 of its width (ceiling current 4 times higher), two bleed units | 225 ns | light_high at ff_hot 1.233 V, wake_offsets 17 ns at ss_cold |
| 4 | as 3 with three bleed units (iq 97 uA at ff_hot) | 226 ns | light_high at ff_hot 1.229 V |
| 5 | IB_PRESET four times higher while PRESET is high only | 225 ns | wake peak at ff_hot 1.261 V, light_high 1.249 V, wake_offsets peak 1.276 V |

Attempts 3 to 5 show the trade that the review foresaw. A ceiling low enough to shorten the gate's travel at
ss_cold carries more than the light-load draw at ff_hot, in WAKE as much as in ACTIVE, because the clamp keeps
the pass current above the ceiling's and the amplifier can only add to it. The assist moves the gate only while
the rail is short, which is why it avoids that trade.
