* load-release figures, from the release edge at {trelease} to {trelease+1u}, load {ilow} after it

* A window that starts after the end of the run reads 0 instead of failing, so the figures after the release
* take this find, which fails there.
.meas tran vedge_end find v(vout) at={trelease+1u}

* peak
.meas tran vrel_before avg v(vout) from={trelease-1u} to={trelease}
.meas tran vpeak_after max v(vout) from={trelease} to={tstop}
.meas tran vrel_peak param='vpeak_after + 0*vedge_end'

* rail over the last 2 us
.meas tran vrel_low min v(vout) from={tstop-2u} to={tstop}
.meas tran vrel_high max v(vout) from={tstop-2u} to={tstop}

* settling from the end of the edge
* LASTOUT reads the time while VOUT is outside 1.176 to 1.224 V, so its highest value is the last moment out.
* A rail that never left reads exactly 0, and one still outside at the end of the run reads 1000 us, which no row takes.
BOUTSIDE OUTSIDE 0 V='v(vout) < 1.176 || v(vout) > 1.224 ? 1 : 0'
BLASTOUT LASTOUT 0 V='v(outside) > 0.5 ? time : {trelease+1u}'
.meas tran tlastout max v(lastout) from={trelease+1u} to={tstop}
.meas tran left_after_edge max v(outside) from={trelease+1u} to={tstop}
.meas tran outside_at_end max v(outside) from={tstop-100n} to={tstop}
.meas tran t_settle_us param='(outside_at_end > 0.5 ? 1000 : left_after_edge > 0.5 ? (tlastout-trelease-1u)*1e6 : 0) + 0*vedge_end'

* supply current less the load over the last 2 us
.meas tran iin_end avg i(vsup) from={tstop-2u} to={tstop}
.meas tran idle_ua param='(-iin_end-ilow)*1e6'
