# Amplifier start-up pulled FB down during wake-up

With the amplifier fully off in standby, the first whole-circuit wake runs overshot to 1.38 to 1.64 V at every
corner (signoff run of the wake bench, schematic). When EA_EN rose, the amplifier's tail node fell by about 0.5 V
from near VIN to its working point, and the input pair, which sat in triode with no current, coupled that step into
FB through some 2 pF of gate capacitance. The sinks' bias node also needed about 300 ns to charge, because 2 uA feeds
nearly 2 pF of sink gates. FB, and FBW one unit above it, lagged the rail by up to 190 mV, so the thin comparator kept
charging far past its stop.

The amplifier is now kept alive in standby. annexrail_bias sends an always-on 0.2 uA (XMEAKEEP) into IB_EA, the
amplifier's own power-down switches on its bias nodes were removed, and EN only releases OUT. Every node then idles
near its working point and the pair's FB side is off in standby, because FB sits at the retention level, above VREF.
After the change the wake bench at tt reads a peak of 1.205 V. The cost is about 2.2 uA of standby current (the
retention bench reads 4.96 uA at tt against 2.78 uA before), which leaves the 1 uA stretch row further out of reach.
A keep-alive of 0.1 uA saved only 0.8 uA and let the ff_hot peak rise to 1.248 V, so the keep-alive stays at 0.2 uA.
