* divider figures: ratios from the rail held at 0.5 to 1 us, and the stop tap's lead at the end of a ramp at 2.6 us
.meas tran vout avg v(vout) from=0.5u to=1u
.meas tran vfb avg v(fb) from=0.5u to=1u
.meas tran vfbw avg v(fbw) from=0.5u to=1u
.meas tran div_ratio param='vfb/vout'
.meas tran stop_ratio param='vfbw/vout'
.meas tran vout_ramp find v(vout) at=2.6u
.meas tran vfbw_ramp find v(fbw) at=2.6u
.meas tran stop_lead_mv param='(vfbw_ramp/stop_ratio-vout_ramp)*1000'
