# Amplifier swing at the pass gate

The ea_swing row asks for the lowest pass-gate voltage G at which the error amplifier still has 60 dB of gain
(dG/dFB of at least 1000), at most 0.32 V at every corner. The slow, cold corner at 1.62 V needs the gate near
0.3 V at full load, and the row keeps some gain in hand there.

## The bench

The ea_swing bench holds the amplifier with its bias block, loaded by the pass block and the Miller network, with
the rail held at 1.2 V and FB driven through the divider's 42 kohm tap resistance. It runs in two steps:

1. An operating point of the whole regulator (the top level, in ACTIVE at 2 mA, on its own copy of the bench
   environment and supply) gives the current that the pass block's 1/1000 sense replica sinks from IA. The bench
   prints it as ia_2ma_ua.
2. The replica's IA output of the bench's pass block is returned to VIN, and a fixed current sink of that value
   takes its place on IB_EA. The regulator is then switched off, and FB ramps from 0.59 to 0.61 V.

IA is fed from a fixed current because the replica, left on IB_EA, closes a regenerative loop from G through the
amplifier's bias back to G. With the rail held, that loop folds. In the earlier DC-sweep bench, FB swept up and
then down gave values of G that differed by 0.427 V at tt, and the sweeps agreed with IA cut, so the old bench
read the fold instead of the swing.

The ramp is a 10 s transient (20 mV of FB) and not a DC sweep. Under the HSPICE compatibility mode that signoff
sets, a DC sweep of this circuit in 10 uV steps needed gmin stepping at most of its 2001 points even with IA cut,
and took 9 min 41 s at tt. The same sweep run directly in ngspice without the compatibility mode converged at
every point. A 20 ms ramp read
0.429 V at tt, because the gate lags FB with a time constant of about 50 us, so the ramp was made 500 times
slower. The operating point is taken with FB at 0.6 V, because at 0.59 V gmin stepping failed at ss_cold
before source stepping found it.

## The measure

The swing comes from a run of points, not from the first crossing of 1000. The points at which the gain
(taken with the sign of the curve's overall slope) is at least 1000 form runs. The run that spans the widest
range of G is taken if it spans at least 0.1 V, and its end on the low-G side, interpolated to a gain of 1000,
is swing_low_v. A one-point jump of the solution below the edge makes a lone point of high gain, and that point
is never taken. If no run spans 0.1 V, or the run reaches the end of the ramp, no swing figure is printed and
the run fails. gain_peak is the highest gain in the chosen run.

The first-crossing measure took such jumps. In the fourth attempt below it read 0.215 V at tt for a real edge
at 0.318 V, and ss_cold once read 0.314 V with five gmin failures.

## Figures

From `signoff sim signoff/annexrail.toml ea_swing --corner C`, with the amplifier extracted and every other block
from its schematic. The wall time is for one run.

| Corner | ia_2ma_ua | gain_peak | swing_low_v | Wall time |
|---|---|---|---|---|
| tt | 4.073 uA | 1775 | 0.375 V | 11 s |
| ss_cold | 3.708 uA | 1254 | 0.358 V | 10 s |
| ff_hot | 4.458 uA | 2206 | 0.419 V | 12 s |

The schematic run at tt (`--schematic`) reads 4.072 uA, a gain peak of 1878 and 0.382 V. The schematic was not
run at ss_cold or ff_hot. As a check of the ramp, the 10 uV DC sweep above (extracted, tt, with the same
measure) read a peak of 1775 and an edge of 0.375 V.

The row is missed at every corner, worst at ff_hot. The amplifier's own gain with this load is only about
1250 to 2200 at its peak, so the 60 dB edge sits well inside the swing that the output stage allows. The
higher peaks in earlier figures (some 94,000) were the regenerative loop through IA, not the amplifier.

## History

### Gate pull-up leakage

The first ea_swing runs read 0.859 V at ff_hot with a peak gain of only 1093. The thin gate pull-up XMPULL
(L=0.15) leaked about 200 nS onto the gate while off, which at 85 C swamped the amplifier's output resistance.
It is now 8/0.5 um, and the amplifier's own off switch XMPOFF went to L=0.5 for the same reason. That brought
ff_hot to 0.483 V (schematic, first-crossing DC sweep with IA on IB_EA) and did not move the other rows.

### Output-stage attempts

All of these were run on the schematic with the earlier bench (IA on IB_EA, DC sweep, first crossing), so
their swing figures include the fold and the false edges described above.

| Attempt | Change | Swing tt / ss_cold / ff_hot | What broke |
|---|---|---|---|
| 1 | sinks 84/7 at about 15 uA, bias diodes 14/7, cascodes 96/2, top cascodes L=2, weak cascode diode L=3 | 0.279 / 0.253 / 0.312 V | phase margin 30.3 deg at ss_cold, 2 mA; wake peak 1.396 V at tt |
| 2 | as 1 with cascodes 48/1 and the zero resistor at about 13.7 kohm | 0.279 / 0.255 / 0.311 V | wake peak still 1.396 V at tt |
| 3 | sinks 40/2.5, bias diodes 5/2.5, cascodes 24/1, cascode diode L=6 | 0.356 / 0.348 / 0.479 V | peak gain 1215 at ss_cold |
| 4 | stage of attempt 2 with a source follower driving the sinks' bias BN from a small replica | 0.215 (false edge, 0.318 from the curve) / 0.206 / 0.434 V | swing at ff_hot |

The wake failure of attempts 1 and 2 came from the sinks' large gates (some 6.5 pF on BN). When EN and the
boost rise, the tail current arrives while BN still charges from 2 uA, the folding nodes rise and cut the
cascodes off, and the pass device overcharges the rail. The follower of attempt 4 removed that kick, and its
wake, loop and release rows held at the three corners, but it was not taken up because the swing row was still
missed at ff_hot. Before the load-following bias, the landed sizes read 0.373 V at ss_cold and 0.456 V at
ff_hot with the amplifier extracted.

None of these attempts has been run on the present bench, and the circuit is as landed.
