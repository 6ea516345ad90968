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

The row handover_offsets read -0.12 ns at ff_hot and 20 uA, with the amplifier at -7.5 mV and the stop comparator
at +4.5 mV. The comparator's own offset is larger at ff_hot than at the other corners, so in that pairing the stop
sat on the amplifier's target rather than below it. A slow sweep of FBW (20 mV either side of VREF at 1 mV/us, the
thin_offset circuit without mismatch) gives these trip points, relative to VREF at the pin:

| corner | rising trip, before | falling trip, before | rising trip, now | falling trip, now |
|---|---|---|---|---|
| tt | +1.31 mV | +1.33 mV | +1.26 mV | -1.55 mV |
| ss_cold | +1.22 mV | +1.14 mV | +1.22 mV | -1.26 mV |
| ff_hot | +2.77 mV | +3.16 mV | +2.22 mV | -0.05 mV |

The rising trip ends a firing and is what thin_offset measures. The falling trip starts the next one. Before the
change, the falling trip at ff_hot put the stop near 1.188 V on the rail with +4.5 mV, and the amplifier's target
with -7.5 mV is about 1.189 V. Each firing left the rail some 10 mV above the target, the amplifier raised the gate
while the rail fell back, and the comparator crept through its linear range until the driver fired again. The last
firing began 3 ns before THIN_EN fell.

### Stop hysteresis

While the driver is off, XMHYSTSWITCH (gate on ONB) connects a 0.5 uA sink, XMHYSTSINK, to the mirror's diode node
MIRROR. The rail then has to fall about 2.5 mV further at FBW (some 5 mV at the rail) before the driver fires
again. While the driver is on the switch is open, so the rising trip moves by 0.05 mV at most at tt and ss_cold and
is 0.5 mV lower at ff_hot, which is the safe direction. The sink is a 1/28 mirror of ASSISTBIAS, which already runs
whenever IB does. A PMOS source from IB was tried first in the same sweep. With L of 1.5 to 6 um it gave only 10 to
70 nA (0.1 to 0.5 mV), because a long device does not share the short replica's threshold.

The positive feedback also makes each switching fast. Before, the comparator crept for up to 100 ns with less than
a millivolt of overdrive, and at ss_cold that creep was what kept firing the driver late in WAKE.

### Attempts

Every figure below is the worst of the row at that corner from `signoff sim` on the wake_offsets, wake,
thin_offset, wake_ready, standby_entry and func benches at tt, ss_cold and ff_hot. The amplifier and the divider
were simulated from their layouts and the other blocks from their schematics, as in CI. thin_offset simulates the
bias block and annexrail_wake from their schematics, with 30 samples at each corner.

| attempt | change | handover_offsets (tt, ss_cold, ff_hot) | wake_offset_time (tt, ss_cold, ff_hot) | kept |
|---|---|---|---|---|
| none | design as before | 74.0, 7.5, -0.12 ns | 0.706, 0.876, 0.533 us | |
| 1 | stop hysteresis, 0.5 uA sink on MIRROR while the driver is off | 88.3, 36.0, 25.1 ns | 0.748, 0.907, 0.536 us | yes |

With attempt 1 every row of those benches holds at all three corners. The worst handover_offsets case is still the
same pairing (ff_hot, 20 uA, -7.5 and +4.5 mV), now with the last firing 25 ns before THIN_EN falls. The other rows
moved little:

| row | before (tt, ss_cold, ff_hot) | attempt 1 (tt, ss_cold, ff_hot) |
|---|---|---|
| handover | 386, 287, 375 ns | 371, 272, 327 ns |
| wake_time | 0.510, 0.605, 0.517 us | 0.522, 0.618, 0.503 us |
| wake_overshoot | 1.217, 1.215, 1.224 V | 1.215, 1.214, 1.223 V |
| wake_offset_overshoot | 1.231, 1.231, 1.238 V | 1.230, 1.230, 1.238 V |
| light_load_high | 1.213, 1.214, 1.220 V | 1.213, 1.213, 1.220 V |
| light_load_low | 1.199, 1.198, 1.198 V | 1.199, 1.198, 1.198 V |
| thin_offset, sigma | 1.39, 1.43, 1.37 mV | 1.36, 1.42, 1.29 mV |

The cost is in wake_offset_time at ss_cold, 20 uA, -7.5 and -4.5 mV. That stop lies near 1.164 V, and the rail now
sags a little further before each firing, so the row reads 0.907 us against 0.801 us before. The full sign-off run
(`signoff run signoff/annexrail.toml -j 3`) failed nothing beyond the pending rows. It reported the rows
handover_offsets, model_match and model_vout of signoff/pending as met. The model rows read the same on the netlist
before the change (0.617 mV and 1.19879 V at ff_hot).

### Other causes seen in the runs

Each firing also disturbs IB. When ON rises, TG swings from VIN to IB, and the charge of the thin segment's gate
lifts IB from 1.27 to about 1.6 V at ff_hot. For some 10 ns the comparator's tail and the assist mirror lose most
of their current, and the pair's gate capacitance pulls VREF down by 10 mV and FBW by 25 mV. The three
tightest wake_offsets decks (ff_hot and tt at 20 uA with -7.5 and +4.5 mV, ss_cold at 0 uA with -7.5 and -4.5 mV)
were run again in ngspice with the thin segment's gate switched to its own diode, fed with 10 uA from ASSISTBIAS. handover_ns read
40, 20 and 260 ns without the hysteresis and 288, 164 and 245 ns with it. A 1.8 pF capacitor on IB made the firings
longer and did not help (-0.12 and -0.15 ns at ff_hot and tt). The separate diode is not part of the design,
because it moves the thin segment's current limit onto a second mirror and adds 10 uA in WAKE. It is the next step
if the hand-over needs more margin.

A stop set by the pass current would not have removed the case. In the failing run the thick device carried 20 uA
at 2.8 us, about half of what the rail drew, so the thin driver was still needed there by that measure too.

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
