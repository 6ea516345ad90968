# Loop at light load

Between READY and the first access, and whenever the line buffers idle, the rail draws 0 to 20 uA. The pass device
then carries only the divider and the bleed, about 15 uA, and its output pole falls to some 0.5 MHz, below the
zero of Cc and Rz (2.5 MHz). The landed loop read 40.4 degrees at ss_cold and 42.7 degrees at tt with no load
(loop bench, amplifier and divider extracted). Two changes bring it above 45 degrees at every corner, and neither
costs quiescent current.

The amplifier's bias follows the pass current. Its base mirror in annexrail_bias gives 3 uA instead of 10 uA, and
a 1/1000 replica of the pass device in annexrail_pass (XMSENSE) adds its current to IB_EA, so the amplifier runs
near 5 uA at 2 mA. At light load its transconductance, and so the crossover, drop by about three. At 2 mA the
crossover stays near 10 MHz, where the margin is set by the amplifier's mirror pole. The boost in PREP and WAKE
was resized (2.6:1) so that the boosted bias stays near 30 uA.

A second feed-forward capacitor of 3.6 pF (two 30 um units in annexrail_cc) joins the divider's 1.1 pF across
the top leg in ACTIVE and DRAIN. Its zero and pole sit near 0.35 and 0.7 MHz, at the light-load crossover. In PREP
and WAKE its lower plate is parked on VREF, which is where FB sits in regulation, so closing the switch at the end
of WAKE barely moves FB.

Quiescent current at 0.1 mA fell from 74.7 uA to about 43 uA (iq bench, tt), because the amplifier now idles at
a third of its old bias.

The crossing corner ss_hot_lv (ss, 1.62 V, 85 C, res and cap high) still reads about 42 degrees with no load in
the CI configuration of the crossing corners, against 40.2 degrees before this work, and stays open. So does
ff_hot_lv (ff, 1.62 V, 85 C, res and cap low) at 44.3 degrees with no load and 50.4 degrees at 20 uA. That corner
came into CI with the overshoot detector's repair: with the old detector half on there, the boost had raised the
amplifier's bias, and the bench read 53.7 degrees with the bias generator's impedance returned to ground and
34.0 degrees with it returned to VIN. At
ss_cold_hv the 2 mA margin fell to 43.5 degrees with a 1/800 sense replica; the 1/1000 replica brings it back
to 47 degrees, at the cost of about a degree at tt with no load.

## Failures on the way

- The bias change alone gave 45.8 to 52 degrees with no load, but only while the gate ceiling still loaded G.
  Once the ceiling was raised in ACTIVE (see the ceiling note) the no-load margin fell by 10 to 25 degrees, to
  35 to 38 degrees. The clamp's subthreshold current had been lowering the loop gain below the crossover.
- A larger zero resistor (l = 85 to 110 um) gained 5 to 7 degrees at light load and cost 14 to 26 degrees at
  2 mA, down to 29.7 degrees at ss_cold.
- A damping network from G to VIN (160 kohm and 1.8 pF) lowered the no-load margin by a further 3 degrees.
- A bleed that followed the load (100 times what was left of 0.3 uA after the sense replica's copy) raised the
  no-load pass current to 25 uA, but its own transconductance raised the loop gain as well, and the margin moved
  by less than 2 degrees.
- A third 30 um feed-forward unit gave no more margin at tt with no load and cost 5 degrees at ss_cold, 2 mA.
- Two 30 um feed-forward units first went into the divider itself. The loop met 48 degrees, but during the wake
  the rail charges at 2 to 3 V/us and the larger capacitor made FBW lead the rail by some 70 mV, so the thin
  segment stopped near 1.03 V and fired six to eight times. t_wake read 1.10 to 1.12 us at tt. The switched
  capacitor in annexrail_cc keeps the divider's lead in WAKE as it was.

Figures before the final run come from `signoff sim signoff/annexrail.toml loop --corner C --at iload=...`, with
the amplifier and divider extracted unless marked schematic in the sweep logs; the final figures are in the
README's results table.
