* load-release figures, from the release edge at {trelease}
* LASTOUT reads the time while VOUT is outside 1.176 to 1.224 V, so its highest value is the last moment out.
* A rail still outside at the end of the run reads 1000 us, which no row takes.
BOUTSIDE OUTSIDE 0 V='v(vout) < 1.176 || v(vout) > 1.224 ? 1 : 0'
BLASTOUT LASTOUT 0 V='v(outside) > 0.5 ? time : {trelease}'
.meas tran vrel_before avg v(vout) from={trelease-1u} to={trelease}
.meas tran vrel_peak max v(vout) from={trelease} to={tstop}
.meas tran vrel_level avg v(vout) from={tstop-2u} to={tstop}
.meas tran tlastout max v(lastout) from={trelease} to={tstop}
.meas tran outside_at_end max v(outside) from={tstop-100n} to={tstop}
.meas tran t_back_us param='outside_at_end > 0.5 ? 1000 : (tlastout-trelease)*1e6'
