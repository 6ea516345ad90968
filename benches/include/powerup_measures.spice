* time from VIN at 1.62 V ({tsupply}) until the rail stays inside 0.8 to 1.0 V, read just before SLEEP falls
* CLAMP_HELD follows the microseconds since {tsupply} while the rail is outside the window and holds inside it,
* so it keeps the last entry. A rail still outside when SLEEP falls reads 1000 us, which no wait accepts.
BCLAMP_OUTSIDE CLAMP_OUTSIDE 0 V='time < tsupply || v(vout) > 1.0 || v(vout) < 0.8 ? 1 : 0'
BCLAMP_SINCE CLAMP_SINCE 0 V='(time-tsupply)*1e6'
BCLAMP_HELD 0 CLAMP_HELD I='v(clamp_outside)*1m*(v(clamp_since)-v(clamp_held))'
CCLAMP_HELD CLAMP_HELD 0 1p
RCLAMP_HELD CLAMP_HELD 0 1T
.meas tran clamp_held_us find v(clamp_held) at={tsleep-10n}
.meas tran clamp_outside find v(clamp_outside) at={tsleep-10n}
.meas tran t_clamp_us param='clamp_outside < 0.5 ? clamp_held_us : 1000'
.meas tran vout_sleep_v find v(vout) at={tsleep}
