# Divider row fault

The fault fault_divider_row takes eight units out of the divider's top leg. Because the benches simulate the
extraction of layout/annexrail_div.tcl and netlist/gen_div.py only gives LVS its reference, the patch
(tests/faults/divider_row.patch) changes `units` in the layout script and `UNITS` in the generator together, and
the fault's build runs `make -B netlists build/layout/annexrail_div.gds`. LVS still matches, so the rail's level
is the only thing that shows it.

With 80 units and FB still at unit 44, the rail should settle at 0.6 V x 80 / 44 = 1.091 V. With the patch applied
to a copy of the project and both views rebuilt, the model bench was run at tt (`signoff sim signoff/annexrail.toml
model --corner tt`, divider and amplifier extracted, the other blocks schematic):

| | Clean | With the fault |
|---|---|---|
| Model vout_1ma | 1.19913 V | 1.09017 V |
| Model against transistors, dc_err_mv | 0.228 mV | 0.247 mV |

The model follows the transistors to the new level, so model_match still holds and model_vout (1.176 to
1.224 V) catches the fault. The 0.7 mV below 1.091 V is the amplifier's offset and finite gain at 1 mA, scaled
by 80 / 44.
