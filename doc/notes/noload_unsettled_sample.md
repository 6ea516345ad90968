# No-load bench: a sample that did not settle

The dc_noload bench used to start with the supply already at 1.8 V. At ff_hot, mismatch sample 27 of 30, the
operating point failed (dynamic gmin, true gmin and source stepping all failed) and ngspice fell back to its
transient operating point. The run started with the overshoot detector's OVER high and the boost on, and the rail
still moved by 0.56 mV between the two windows at the end of the 20 us run.

The bench now ramps the supply from 0 to 1.8 V in 5 us, as the retention bench does, and runs for 40 us. Every
sample starts from the same state, and no run of the three corners falls back to a transient operating point.

Sample 27 at ff_hot then still did not settle, and the cause was the circuit. A copy of its deck run to 120 us
showed a steady cycle of 5.2 us: the detector tripped at 1.209 V, tripped again 0.86 us later at 1.203 V, and the
boost's kick pulled the rail down to 1.187 V before it climbed back. The supply drew 179 uA on average over the
cycle, against 47 uA for the other samples. The 2 us window at the end of the run fell between two trips, so
vout_noload_low and vout_noload_high did not see the dips; idle_after_noload and vout_noload_drift did. The
detector's first stage had too little swing above its second stage's trip (note "Overshoot detector half on at
ff, 1.62 V, 85 C"). With that mended, sample 27 reads a drift of 0.0006 mV and 51.6 uA less the load, and the
90 samples of the sign-off run read at most 0.013 mV and 52.0 uA.

Note that a copy of a run's deck must be started with the `.spiceinit` of the sign-off run (its `spice` folder,
which sets `ngbehavior=hsa`). Without it the same deck settled within 10 us at 46.6 uA.
