* constant-load figures over the last 20 us of the run at {tstop}, with the load {iload}

* The window must lie inside the run. A window that starts before 0 is read from 0 without failing, so every
* figure takes this find, which fails there.
.meas tran vsteady_start find v(vout) at={tstop-20u}

* lowest and highest VOUT over the window
.meas tran vsteady_min min v(vout) from={tstop-20u} to={tstop}
.meas tran vsteady_max max v(vout) from={tstop-20u} to={tstop}
.meas tran vsteady_low param='vsteady_min + 0*vsteady_start'
.meas tran vsteady_high param='vsteady_max + 0*vsteady_start'

* supply current less the load over the window, so that a bias left boosted shows
.meas tran isteady_avg avg i(vsup) from={tstop-20u} to={tstop}
.meas tran steady_idle_ua param='(-isteady_avg - iload)*1e6 + 0*vsteady_start'
