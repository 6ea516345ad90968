# Thin stop above the amplifier's target

A thin stop above the amplifier's target leaves the thick device at the preset ceiling for all of WAKE: the rail
is held above the target, so the amplifier pushes the gate up. When THIN_EN falls the thick device carries a few
microamps against some 30 uA of load, divider and bleed, and the amplifier needs several hundred nanoseconds to
bring the gate back. The wake_offsets bench shows it. It is the whole circuit with sources in series with VREF at
the amplifier's and the thin comparator's inputs (benches/include/annexrail_offsets.spice), run at 3 sigma with every
pairing of signs. With the old comparator and FBW at unit 60 of 118 (stop 1.18 V), 8 cycles of WAKE, ss_cold and
20 uA, amplifier -6.1 mV and comparator +6 mV, t_wake was 1.79 us.

The stop now sits at 44/45 of an 88-unit string (1.173 V, 1.176 V with the comparator's systematic offset). With
1.5 mV of comparator sigma its 3-sigma window is 1.167 to 1.185 V, below the amplifier's lowest target of 1.185 V
at 3 sigma of the 2.5 mV offset row. The move brought two more failures to light, each with its own note: the rail
overshooting the target at ff_hot ("Gate parked at VIN after a wake-up overshoot") and a slow hand-over from a low stop at ss_cold
("Slow hand-over from a low stop, and the kick of the amplifier boost").

Runs of wake_offsets (schematic, SLEEP 3 ns after a clock edge; 8 cycles of WAKE in the first three lines, 6 in
the last, offsets of 6.1 and 4.1 mV in the first three and 7.5 and 4.5 mV in the last):

| design | worst t_wake | where | worst peak |
|---|---|---|---|
| stop 1.173 V, new comparator | 3.07 us | ff_hot, 0 uA, ea -6.1, thin +4.1 mV | 1.246 V |
| and the clamp kept on in ACTIVE | 1.13 us | ss_cold, 20 uA, ea -6.1, thin -4.1 mV | 1.249 V |
| and the amplifier boost in PREP and WAKE, released at once | 0.97 us | ss_cold, 20 uA, ea -6.1, thin -4.1 mV | 1.260 V |
| and the boost released over 0.5 us | 0.94 us | ss_cold, 20 uA, ea -7.5, thin -4.5 mV | 1.243 V |

The rows wake_offset_time and wake_offset_overshoot of the project's configuration hold the last line at every
corner. The plan's alternative, a stop at 1.142 V, was run with the earlier design and gave t_wake of 1.09 us at
ss_cold ("Thin stop set by the logic threshold"): there the amplifier had to lift the rail past 1.164 V by itself.
