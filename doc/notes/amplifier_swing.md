# Amplifier swing at the pass gate

The ea_swing bench sweeps FB slowly through VREF with the amplifier loaded by the pass gate and the Miller
network, and reads the lowest gate voltage at which dG/dFB is still 1000 (60 dB). The row asks for 0.32 V or less
at every corner, so that the slow, cold corner at 1.62 V can pull the gate to about 0.3 V with gain to spare.

Before the load-following amplifier bias, the landed sizes read 0.410 V at tt, 0.390 V at ss_cold and 0.483 V
at ff_hot (schematic), and 0.373 V at ss_cold and 0.456 V at ff_hot with the drawn amplifier extracted. With the
load-following bias and the active feed-forward capacitor the schematic reads 0.439 V at tt, 0.307 V at ss_cold
and 0.637 V at ff_hot (`signoff sim signoff/annexrail.toml ea_swing --corner C --schematic`). The extracted run
has not been repeated on the new design. The row stays open.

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
weakly inverted output stage can be used without the enable kick. The fourth attempt below drives BN from a
follower instead, inside the amplifier.

## Fourth attempt

We took the output stage of attempt 2 (sinks 84/7, cascodes 48/1, the cascode diode XMNBNC at L=3) and let a
source follower drive BN. A small replica (XMNBNR, the sinks' current density on a 37 um2 gate) and a level-shift
diode (XMNBNS) sit on IB/10 and set the follower's gate. The follower XMNBNF feeds the BN diode with 0.8 IB,
which replaces the mirror XMPBN. In steady state BN sits where the replica puts it. When EN and the boost rise,
the small replica settles first and BN lags by some 0.2 V, so the follower's current grows many times over and
charges the sink and diode gates (some 1500 um2). In the wake deck at tt BN comes within 12 mV of its level 45 ns
after EN rises, and the folding nodes are back near 0.2 V after 95 ns, as in the current design. BNC and BPC
settle behind BN without help. Nothing in the bias block or the sequencer changes.

The way there was run as direct ngspice runs of the signoff decks with scratch cells, and it changed three
parts of attempt 2 after a first check:

- Attempt 2 as read from the table, on the new design, peaked at 1.433 V in the wake deck at tt, the failure
  recorded above.
- The sinks stay at 1.6 IB against the pair's IB. At attempt 2's 1.2 IB a folding node slews to near VIN as soon
  as one side of the pair carries 20 % more than the other, about 14 mV of error in weak inversion, and it comes
  back slowly. With a first, weaker follower the wake peak at tt was still 1.259 V that way.
- The BN diode carries 0.8 IB (42/7 for sinks 84/7). With the 0.2 IB of the current design the follower had too
  little current near its final level, and ff_hot at 20 uA peaked at 1.316 V.
- The top cascodes stay at L=1. At L=2 the phase margin at ss_cold and 2 mA read 44.3 deg. With L=2 and the zero
  resistor at 65 um it came back to 53.2 deg, but the thin driver's last stop at ss_cold with no load moved to
  81 ns before THIN_EN's fall, so the zero resistor stays at 70 um.

The table of attempt 2 does not say which weak diode went to L=3. We took XMNBNC, which brings the folding
nodes down to about 0.2 V at tt.

The change against netlist/annexrail_ea.spice is:

```
--- a/netlist/annexrail_ea.spice
+++ b/netlist/annexrail_ea.spice
@@ -13,22 +13,27 @@
 XMPTAIL TAIL IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, sets the slew
 
 * bias branches
-XMPBN BN IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
-XMNBN BN BN VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1:8 to the sinks
+* BN is driven by a follower from a small replica, because the sinks' large gates would take some 0.3 us to charge
+* from a mirror when EN and the boost rise, and the folding nodes would rise and cut the cascodes off meanwhile.
+XMPBNR BNF IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ IB/10
+XMNBNR BNR BNR VSS VSS sky130_fd_pr__nfet_01v8 W=5.25 L=7 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08 $ sink density, small gate
+XMNBNS BNF BNF BNR VSS sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift for the follower
+XMNBNF VIN BNF BN VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8x XMNBNS, 0.8 IB
+XMNBN BN BN VSS VSS sky130_fd_pr__nfet_01v8 W=42 L=7 nf=1 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ 1:2 to the sinks
 XMPBNC BNC IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA
-XMNBNC BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=14 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, folding nodes near 0.24 V
-XMNBPC BPC BN VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 2 uA
+XMNBNC BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, folding nodes near 0.2 V
+XMNBPC BPC BN VSS VSS sky130_fd_pr__nfet_01v8 W=10.5 L=7 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 0.2 IB
 XMPBPC BPC BPC VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, mirror tops near 0.35 V drain headroom
 
 * folding sinks
-* The sinks carry twice the pair current, so after the pair they are the largest offset term. They are kept
-* long, giving up some low-side swing for it.
-XMN1 FOLD1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=3.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 20 uA, vdsat near 0.14 V
-XMN2 FOLD2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=3.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as MN1
+* The sinks carry 1.6 times the pair current, so after the pair they are the largest offset term. They are long
+* and wide, so they keep both their matching and their low-side swing.
+XMN1 FOLD1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=84 L=7 nf=1 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ 1.6 IB, weak inversion at the base bias
+XMN2 FOLD2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=84 L=7 nf=1 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ as MN1
 
 * NMOS cascodes
-XMN3 MIRIN BNC FOLD1 VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for swing, L=1 for gain
-XMN4 OUT BNC FOLD2 VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MN3
+XMN3 MIRIN BNC FOLD1 VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ wide for swing, L=1 for gain
+XMN4 OUT BNC FOLD2 VSS sky130_fd_pr__nfet_01v8 W=48 L=1 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ as MN3
 
 * cascode mirror load
 * The top gate area is a compromise. More area lowers the offset but pulls the mirror pole below 30 MHz.
```

### Figures

Every figure below is a schematic run with the scratch netlist in place of the amplifier's (`signoff sim CONFIG
BENCH --schematic`, with CONFIG a copy of signoff/annexrail.toml whose annexrail_ea schematic points at it). No
extracted run was made.

| row | tt | ss_cold | ff_hot | bar |
|---|---|---|---|---|
| ea_swing, swing_low_v | 0.215 V (see below), 0.318 V from the gain curve | 0.206 V | 0.434 V | at most 0.32 V |
| ea_swing, gain_peak | 94727 | 94542 | 2006 | |
| wake, t_wake_us at 0 / 20 uA | 0.618 / 0.605 | 0.772 / 0.705 | 0.502 / 0.481 | at most 1 us |
| wake, vout_peak at 0 / 20 uA | 1.2159 / 1.2164 V | 1.2077 / 1.2076 V | 1.2214 / 1.2177 V | at most 1.26 V |
| wake, handover_ns at 0 / 20 uA | 459 / 281 | 111 / 178 | 395 / 417 | at least 100 ns |
| wake, light_low to light_high | 1.1987 to 1.2099 V | 1.1986 to 1.2077 V | 1.1997 to 1.2156 V | 1.176 to 1.224 V |
| loop, pm_deg at 0 / 20 uA / 0.1 mA / 2 mA | 47.1 / 56.7 / 74.3 / 66.0 | 48.9 / 60.4 / 79.7 / 45.7 | 48.5 / 53.1 / 68.3 / 97.1 | at least 45 deg |
| release, vrel_peak at 0 / 0.1 mA | 1.2336 / 1.2337 V | 1.2402 / 1.2403 V | 1.2307 / 1.2238 V | at most 1.26 V |

At tt, 30 mismatch samples of dc_1ma (`--samples 30`) give an ea_offset sigma of 1.85 mV (at most 2.5 mV) and a
vout_1ma 3-sigma range of 1.1863 to 1.2098 V (1.176 to 1.224 V).

The tt figure of ea_swing, 0.215 V, is not the amplifier's. At FB = 0.597574 V the DC sweep lands once on a false
solution with G at 0.873 V, and the derivative on either side of that point crosses 1000. The measure takes the
first crossing. The same deck, written out point by point, has its continuous 60 dB edge at G = 0.3177 V.

The follower costs active current, because the BN diode now carries 0.8 IB instead of 0.2 IB, and the replica
another 0.1 IB. The iq bench at tt reads 50.6 and 77.4 uA at 0.1 and 2 mA, against 47.7 and 72.3 uA for the
current design. During PREP and WAKE, and whenever the overshoot detector fires, the same 0.7 IB rides on the
boosted bias, about 20 uA. The retention bench at tt (`--samples 0`) reads an istby_ua of 5.36 uA against 4.97 uA.

### Outcome

The follower removes the enable kick. Every wake, loop and release row named above holds at the three corners,
and dc_1ma holds at tt, though with little margin in two places: 45.7 deg at ss_cold and 2 mA, and a hand-over of 111 ns at
ss_cold with no load (122 ns for the current design, in a direct ngspice run of the same deck).

The swing row is still missed at ff_hot, so the attempt cannot be taken up. The cause is the load-following
bias. With VOUT held at 1.2 V the bench drives the pass device far past any load the regulator sees. At ff_hot
and G = 0.32 V it carries 28 mA, and the 1/800 replica raises the amplifier's bias to some 41 uA. The weak
cascode diode then goes into strong inversion and lifts the folding nodes to 0.24 V, which leaves MN4 less than
0.1 V. At 4 uA the same diode holds the folding nodes at 0.12 V at ff_hot, so the sinks sit at the edge of
saturation and the gain peaks at about 2000. A stronger diode (XMNBNC at L=1.5, tried on attempt 2's stage)
read 0.816 V at ff_hot in a narrower sweep. At tt the bench drives 14 mA at 0.32 V and the bias is 23 uA.
A cascode bias that tracks the sinks over that range, or a ceiling on the replica's share of IB_EA, is what the
next attempt would need. The follower itself can be kept with any later output stage.
