# First wake too soon after power-up

The func bench let SLEEP fall 7 us after its 5 us supply ramp, while the retention clamp was still bringing the rail
up from 0 V. From so low a rail the first wake overshot: with a peak measure added to the func bench of e08cca6, `signoff sim` read 1.308 V at tt, 1.335 V at ss_cold and 1.366 V at ff_hot (10 uA in
standby, extracted). The bench judged only the mean VOUT at 1 mA, so it passed. A standby entry soon after such a
wake can also take the rail below 0.8 V, and no document said how long to wait.

The circuit was not changed. The datasheet's wake-up timing section now states the waits after VIN reaches 1.62 V,
with the runs of `make powerup`: the first wake at least 100 us later and the first entry at least 110 us later.
func keeps the wake wait on a 1 us ramp, and the rows powerup_wake_time, powerup_overshoot and powerup_inrush judge
its first wake at every corner.
