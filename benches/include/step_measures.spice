* load-step figures: the rail before the step, its lowest point while the load is high, its highest after release
.meas tran vbefore avg v(vout) from={tstep-1u} to={tstep}
.meas tran vlow min v(vout) from={tstep} to={trelease}
.meas tran vhigh max v(vout) from={trelease} to={tstop}
.meas tran undershoot_mv param='(vbefore-vlow)*1000'
.meas tran overshoot_mv param='(vhigh-vbefore)*1000'
