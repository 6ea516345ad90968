# Standby entry in the real-number model

When PASS_EN fell, the model settled the rail to the clamp's level with the clamp's own time constant, as if the
clamp could sink current. The clamp is an NMOS follower and only sources, so on the transistors a rail above its
level falls through the load, the clamp's bleed and whatever else still draws from it, and the follower only takes
over at its level. At 20 uA the old model entered the retention window 0.74 us after PASS_EN fell at tt, against
2.16 us on the transistors (the previous model run on the parameter files of the runs below).

The model now keeps the rail above the clamp's level falling at the rail's draw over its capacitance, and settles
it as before once it is at or below that level. The draw is the load, the standby draw, and the divider while
EA_EN is still high (one clock period after PASS_EN). The standby draw is a new parameter from the block deck
standby_draw.sp, which holds the rail at 1.2 V with every block in standby, so the follower is off and only the
clamp's bleed and leakage are left (2.15, 1.79 and 2.30 uA at tt, ss_cold and ff_hot). PREP uses the same step
with the divider and the active bleed added, and leaves out the ceiling current of the pass device, because the
state lasts one cycle.

A source-only clamp alone still read 1.95 us at tt, 10 % short. Two effects of the gate's release make up the
rest, so the model takes both:

- The pull-up lifts the gate from about 0.94 V to VIN within 5 ns, and the step reaches the rail through the
  Miller capacitor. In the entry deck at tt, run once more with the gate saved, the rail rose 0.6 mV and stayed
  within 1.2 mV of its level for the first 100 ns, while the load alone would have taken 10 mV off it. The model adds c_comp (VIN - G) / C to the rail at the
  fall, with G the gate voltage of its ACTIVE solution.
- With the gate held at VIN, the Miller capacitor loads the rail, so the fall uses c_comp on top of the load and
  the MIM array.

## Figures

From `signoff sim signoff/annexrail.toml model` at each corner (entry deck with the amplifier and divider
extracted and the other blocks schematic, model with parameters from the block decks of the same run):

| corner | transistors | model before | model now | model_entry_pct |
|---|---|---|---|---|
| tt | 2.159 us | 0.744 us | 2.154 us | 0.24 % |
| ss_cold | 2.263 us | 0.717 us | 2.269 us | 0.26 % |
| ff_hot | 2.110 us | 0.883 us | 2.065 us | 2.12 % |

With no load the comparison was not run. The model then falls at the standby draw alone, while near 1.0 V the
transistors fall more slowly, because the follower starts to source there, so the model's time will be somewhat
short.
