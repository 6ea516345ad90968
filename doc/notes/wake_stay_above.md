# Wake time from a rail that crosses and sags

t_wake_us was the time from the SLEEP edge to the last upward crossing of 1.164 V. A rail that crossed and then sagged
below 1.164 V for the rest of the run still read a passing figure, because a later fall leaves the last rise where it
was. The wake measures now also take the lowest VOUT from that crossing to the end of the run (vout_low_after), and
t_wake_us reads 1000 us, which no row accepts, when that level is below 1.164 V. A rail that never crosses has no
figure at all, as before.

The lowest level comes from a probe node on 1 pF that follows VOUT down and is pulled back up to VOUT whenever VOUT
comes back above 1.164 V, so its last value belongs to the last crossing. The first version used a behavioural source
with a 10 ps lag, as the firing counter of the hand-over measures did at the time. The wake bench at tt with no load stopped at
3.79 us with "Timestep too small" on the sequencer's output bridge. A 1 mS pull on 1 pF (1 ns, the transient's step)
runs through, and the wake bench at tt with no load reads t_wake_us = 0.522 us as the measures without the probe did
(extracted amplifier and divider, `signoff sim` of the wake bench with iload = 0).

The known-answer cases in the measurement tests cover a rail that stays above, one that sags in either order of two
lower levels, one that sags 1 mV below the level, one that sags and crosses again, and one that never crosses.
