* supply ramp from 0 V through its wiring, reaching 1.62 V at {tsupply}
* The deck sets {tramp} and {twake_after}, and includes wake_drive.spice before this file. SLEEP then falls 3 ns
* after the first clock edge {twake_after} after {tsupply}, and the active load may start 6 us later ({tactive}).
VSUP SUP 0 pwl(0 0 {tramp} {vdd})
RSUP SUP SUPL 1
LSUP SUPL VIN 2n
.param tsupply={tramp*1.62/vdd}
.param tsleep={ceil((tsupply+twake_after)/clock_period)*clock_period+3n}
.param tactive={tsleep+6u}
