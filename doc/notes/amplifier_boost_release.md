# Slow hand-over from a low stop, and the kick of the amplifier boost

With the stop at the bottom of its window (1.167 V) the thin driver holds the rail by switching. Its comparator
turns back on some 100 ns after the rail falls through the stop, so the rail dips 10 to 15 mV below it, under
1.164 V, until the thick device carries the load. At ss_cold the gate has to travel about 0.2 V from the preset
ceiling, and with 10 mV of error at FB the amplifier moves it at about 0.25 V/us: wake_offsets read t_wake 1.13 us at
ss_cold, 20 uA, amplifier -6.1 mV and comparator -4.1 mV.

annexrail_bias now adds 20 uA to IB_EA while PRESET is high, so the amplifier runs at three times its bias in PREP and
WAKE. That brought the worst t_wake to 0.97 us, but the peak rose to 1.260 V at ff_hot, 20 uA: when the boost switched
off at the end of WAKE, the gate fell by 85 mV within some 30 ns and the thick device briefly carried far more than
the load. A run with the boost held on past WAKE read a peak of 1.236 V. The boost switch
is now driven by a follower that turns it on at once and a 0.5 Mohm res_xhigh_po with 1 pF of MIM that releases it
over about 0.5 us. The same case then peaked at 1.237 V, and the thin-phase overshoot is again the highest point.
