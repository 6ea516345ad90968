# Hand-over at the slow, cold corner

At ss_cold with 20 uA the thin driver fired several times inside WAKE. The gate starts from the preset ceiling
near 0.8 V and has to creep to its load level near 0.62 V with only the rail's small error to drive the
amplifier, so the rail fell back under the stop after each firing and the last firing ended 17 to 30 ns before
THIN_EN fell. With the divider drawn and extracted it got worse: six or seven firings at every corner, the
handover row at 47 ns (tt, 20 uA) and wake_offset_time at 1.21 us (ss_cold, 20 uA, amplifier -7.5 mV,
comparator +4.5 mV). The row handover asks for the driver's last stop at least 100 ns before THIN_EN falls, and
handover_offsets for a stop before THIN_EN falls with the offsets. The wake decks also print thin_firings.

## Fix

annexrail_wake now pulls the pass gate down while its driver fires. XMASSIST, switched by the driver's own enable
ON, sinks 14 uA from G through a mirror of the block's bias IB, so each firing moves the gate towards the load's
level and the thick device takes over within two to six firings. The sink is off whenever the rail is above the
stop, so the amplifier keeps the last word. annexrail_wake gained the port G for it.

The first assist was a 2/16 um NMOS with its gate on ON. It met every row at tt, ss_cold and ff_hot, but the
crossing run at ss, -20 C and 1.98 V read a wake-up peak of 1.276 V (20 uA). Its current grows with the supply,
and at 1.98 V it pulled the gate to 0.90 V during the last firing while the thin driver was still on, so the
rail jumped from 1.170 to 1.274 V in 40 ns. Smaller NMOS sinks (1/16 and 1.5/16 um) lost the hand-over at
ss_cold or at ss, 85 C, 1.62 V (21 and 52 ns), and a sink on the stop comparator's mirror node was too weak (six to
eight firings). A sink of 18 uA from the IB mirror left handover_offsets at -0.20 ns at ss_cold.

## handover_offsets

handover_offsets stays open. In the pairing with the amplifier at -7.5 mV and the comparator at +4.5 mV, the
amplifier's target (about 1.185 V) is only some 3 mV above the stop (about 1.182 V), so the driver keeps firing on
the rail's ripple until THIN_EN falls. The row reads within a nanosecond of zero in the CI run; the README's
table has its figure. Ending the thin drive on the pass current rather than on the rail's level would remove
the case, and is left for a later revision.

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
