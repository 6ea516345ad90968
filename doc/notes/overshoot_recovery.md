# Gate parked at VIN after a wake-up overshoot

With the thin stop moved down to 1.173 V, the wake_offsets bench at ff_hot, 0 uA, amplifier offset -6.1 mV and
comparator offset +4.1 mV read t_wake 3.07 us. The thin segment overshot to 1.243 V, above the amplifier's target.
Once PRESET fell the amplifier drove the gate up to 1.55 V, near VIN; with no load the rail fell only through the
divider and the bleed, and by the time it crossed the target the gate needed some 0.5 us to come back. The rail
sagged to 1.159 V at 4.9 us.

The preset clamp in annexrail_pass now stays on in every mode but standby (its enable is PASS_EN). Divider and bleed
draw about 9 uA, more than the ceiling's 5 uA, so regulation never needs the gate above it, and after an overshoot
the amplifier starts back from the ceiling. annexrail_pass lost its PRESET port. With the change the same case read
t_wake 0.47 us, and the loop rows still pass at every corner (phase margin 54.6 degrees at worst).
