# Amplifier swing at the pass gate

The ea_swing bench sweeps FB slowly through VREF with the amplifier loaded by the pass gate and the Miller
network, and reads the lowest gate voltage at which dG/dFB is still 1000 (60 dB). The row asks for 0.32 V or less
at every corner, so that the slow, cold corner at 1.62 V can pull the gate to about 0.3 V with gain to spare.

With the landed sizes the bench reads 0.410 V at tt, 0.390 V at ss_cold and 0.483 V at ff_hot (schematic,
`signoff sim signoff/annexrail.toml ea_swing --corner C`). With the drawn amplifier extracted, the CI
configuration's run reads 0.373 V at ss_cold and 0.456 V at ff_hot, its worst corner. The row stays open.

## Gate pull-up leakage

The first ea_swing runs read 0.859 V at ff_hot with a peak gain of only 1093. The thin gate pull-up XMPULL
(L=0.15) leaked about 200 nS onto the gate while off, which at 85 C swamped the amplifier's output resistance.
It is now 8/0.5 um, and the amplifier's own off switch XMPOFF went to L=0.5 for the same reason. That brought
ff_hot to 0.483 V and did not move the other rows.

## Three attempts on the output stage

All three were run at tt, ss_cold and ff_hot on the schematic with the loop, wake and ea_swing benches.

| attempt | change | swing tt / ss_cold / ff_hot | what broke |
|---|---|---|---|
| 1 | sinks 84/7 at about 15 uA, bias diodes 14/7, cascodes 96/2 in weak inversion, top cascodes L=2, weak cascode diode L=3 | 0.279 / 0.253 / 0.312 V | phase margin 30.3 deg at ss_cold, 2 mA; wake peak 1.396 V at tt |
| 2 | as 1 with cascodes 48/1 and the zero resistor at 60 um (about 13.7 kohm) | 0.279 / 0.255 / 0.311 V | phase margin back to 46.6 deg or more, wake peak still 1.396 V at tt |
| 3 | sinks 40/2.5 (same gate area, twice the W/L), bias diodes 5/2.5, cascodes 24/1, cascode diode L=6 | 0.356 / 0.348 / 0.479 V | peak gain 1215 at ss_cold, next to the 60 dB of the amplifier row; ff_hot not improved |

The wake failure of attempts 1 and 2 comes from the sinks' bias node. Its gate area grew to some 6.5 pF, and
when EN and the boost rise the tail current arrives at once while BN still charges from 2 uA. Both folding nodes
then rise to about 1.75 V, the cascodes cut off, and the gate sits near 1.15 V instead of at the preset ceiling
for some 0.4 us, so the pass device overcharges the rail.

A way out is a sink bias that is held at its active ratio in standby, or precharged in PREP, so that a large,
weakly inverted output stage can be used without the enable kick. That is a change of the bias block and of
its standby current, and it is left for a later revision.
