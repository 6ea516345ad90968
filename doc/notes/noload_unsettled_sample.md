# No-load bench: a sample that did not settle

The dc_noload bench used to start with the supply already at 1.8 V. At ff_hot, mismatch sample 27 of 30, the
operating point failed (dynamic gmin, true gmin and source stepping all failed) and ngspice fell back to its
transient operating point. The run started with the overshoot detector's OVER high and the boost on, and the rail
still moved by 0.56 mV between the two windows at the end of the 20 us run.

The bench now ramps the supply from 0 to 1.8 V in 5 us, as the retention bench does, and runs for 40 us. Every
sample starts from the same state, and no run of the three corners falls back to a transient operating point.

Sample 27 at ff_hot still does not settle, and the cause is the circuit. A copy of its deck run to 120 us shows a
steady cycle of 5.2 us: the detector trips at 1.209 V, trips again 0.86 us later at 1.203 V, and the boost's kick
pulls the rail down to 1.187 V before it climbs back. The supply draws 179 uA on average over the cycle, against
47 uA for the other samples. This is the ring that the overshoot detector note describes for a detector that trips
near the regulated level. The rows idle_after_noload and vout_noload_drift fail on this sample, and
vout_noload_low and vout_noload_high do not see the dips because the 2 us window at the end of the run falls
between two trips.

Note that a copy of a run's deck must be started with the `.spiceinit` of the sign-off run (its `spice` folder,
which sets `ngbehavior=hsa`). Without it the same deck settled within 10 us at 46.6 uA.
