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

From the CI configuration's run (`signoff run signoff/annexrail.toml`, amplifier and divider extracted; READY
falls 199 ns after SLEEP and the drain reads 1.0004 to 1.0005 us at every corner):

| corner | load | vout_low_v | vout_high_v | t_window_us |
|---|---|---|---|---|
| tt | 0 | 0.948 | 1.2554 | 28.5 |
| tt | 20 uA | 0.865 | 1.2454 | 3.79 |
| ss_cold | 0 | 0.978 | 1.2547 | 34.3 |
| ss_cold | 20 uA | 0.861 | 1.2414 | 3.87 |
| ff_hot | 0 | 0.975 | 1.2587 | 28.4 |
| ff_hot | 20 uA | 0.889 | 1.2509 | 3.77 |

The rail no longer falls, and the clamp holds the window after the drain at every corner. At 0 uA the lowest value
is the end of the run, because the bleed is still taking the rail down to its retention level.

The highest value comes from the loop's answer to the load's release, not from the hand-over to the clamp. The
amplifier moves the gate at only about 0.2 V/us while the load falls to nothing, so the rail reaches about 1.253 V
by the time PASS_EN falls, and the gate pull-up then adds some 6 mV through the Miller capacitor. It has 1.3 mV of
margin at ff_hot and 0 uA. While the active bleed was held near 0.3 uA by its PMOS's body effect (see the light-load
note) the same case read 1.2606 V, over the bar. A longer drain is worse, because the pull-up no longer cuts the
release short: 12 and 20 cycles read 1.2753 and 1.2712 V. PRESET was also raised during the drain, which triples the
amplifier's bias. That brought the case to 1.2407 V, but switching the boost and the stop comparator's bias on
kicked the rail down to 1.086 V at the start of the drain, while the load still drew 2 mA, so it was not kept.
