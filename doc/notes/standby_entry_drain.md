# Standby entry with the load still on

The first sequencer dropped READY and PASS_EN on the same edge when SLEEP rose in ACTIVE. The clamp is a follower
sized for standby loads of at most 20 uA, so whatever the SRAM still drew came out of the 220 pF on the rail. In the
standby_entry bench (ACTIVE at 2 mA, the load ramped down over 1 us from READY's fall) that sequencer let the rail
fall to 0.317 V at tt, at both standby loads, and kept it under 0.8 V for 0.95 us (schematic). The SRAM would lose
its data.

The sequencer now has a DRAIN state between ACTIVE and STANDBY. READY falls on entry, the pass device and the
amplifier stay on for N_DRAIN = 10 cycles (1 us at 10 MHz, the load step's edge), and only then does PASS_EN fall,
with EA_EN one cycle later. SLEEP falling during the drain returns to ACTIVE with READY. The protocol that the SRAM
must follow is stated in the project overview, section "Entering standby".

With `signoff sim signoff/annexrail.toml standby_entry --corner C --schematic` (READY falls 199 ns after SLEEP and
the drain reads 1.0004 to 1.0005 us at every corner):

| corner | load | vout_low_v | vout_high_v | t_window_us |
|---|---|---|---|---|
| tt | 0 | 0.949 | 1.2568 | 28.7 |
| tt | 20 uA | 0.865 | 1.2463 | 3.81 |
| ss_cold | 0 | 0.979 | 1.2557 | 34.5 |
| ss_cold | 20 uA | 0.861 | 1.2418 | 3.89 |
| ff_hot | 0 | 0.975 | 1.2602 | 28.6 |
| ff_hot | 20 uA | 0.889 | 1.2523 | 3.80 |

The rail no longer falls, and the clamp holds the window after the drain at every corner, so entry_low is met. At
0 uA the lowest value is the end of the run, because the bleed is still taking the rail down to its retention level.

The highest value misses the entry_high row at ff_hot and 0 uA, by 0.2 mV on the schematic and by 0.6 mV with the
amplifier's extracted layout (1.2606 V). It comes from the loop's answer to the load's release, not from the
hand-over to the clamp. The amplifier moves the gate at only about 0.2 V/us while the load falls to nothing, so the
rail reaches 1.2540 V by the time PASS_EN falls, and the gate pull-up then adds some 6 mV through the Miller
capacitor. While the active bleed followed PASS_EN alone, the same case read 1.2591 V. A longer drain is worse,
because the pull-up no longer cuts the release short: 12 and 20 cycles read 1.2753 and 1.2712 V. We also raised
PRESET during the drain, which triples the amplifier's bias. That brought the case to 1.2407 V, but switching the
boost and the stop comparator's bias on kicked the rail down to 1.086 V at the start of the drain, while the load
still drew 2 mA, so it was not kept. The row stays open until the amplifier answers a release to no load faster.
