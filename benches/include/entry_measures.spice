* standby entry figures, timed from the SLEEP rise at {tentry}
.meas tran vout_low_v min v(vout) from={tentry} to={tstop}
.meas tran vout_high_v max v(vout) from={tentry} to={tstop}

* READY's fall after SLEEP, and the drain from READY's fall to PASS_EN's
.meas tran tready_fall when v(ready)='vdd/2' fall=1
.meas tran tpass_fall when v(pass_en)='vdd/2' fall=1
.meas tran ready_fall_ns param='(tready_fall-tentry)*1e9'
.meas tran drain_us param='(tpass_fall-tready_fall)*1e6'

* time into the retention window of 0.8 to 1.0 V
* HELD follows the microseconds since SLEEP rose (SINCE) while the rail is outside the window
* and holds inside it, so at the end it holds the last entry. END_INSIDE only rises, 10 ns
* before the end, if the rail is inside then, so a rail that never enters the window or leaves
* it again gives no figure.
BOUTSIDE OUTSIDE 0 V='time < tentry || v(vout) > 1.0 || v(vout) < 0.8 ? 1 : 0'
BSINCE SINCE 0 V='(time-tentry)*1e6'
BHELD 0 HELD I='v(outside)*1m*(v(since)-v(held))'
CHELD HELD 0 1p
RHELD HELD 0 1T
BEND_INSIDE END_INSIDE 0 V='time > tstop-10n && v(outside) < 0.5 ? 1 : 0'
.meas tran t_window_us find v(held) when v(end_inside)=0.5 rise=1
