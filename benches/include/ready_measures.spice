* figures of the first active load: READY's delay from the SLEEP edge, the rail at READY,
* and how far the rail falls below that level while the load ramps up and after it.
* AFTER_READY follows the rail once READY is high and sits at 2 V before, so its minimum
* over the run is the rail's lowest point after READY.
BAFTER_READY AFTER_READY 0 V='v(ready) > vdd/2 ? v(vout) : 2'
.meas tran tready when v(ready)='vdd/2' rise=1
.meas tran ready_us param='(tready-tsleep)*1e6'
.meas tran vready find v(vout) when v(ready)='vdd/2' rise=1
.meas tran vready_low min v(after_ready) from={tsleep} to={tstop}
.meas tran ready_undershoot_mv param='(vready-vready_low)*1000'
