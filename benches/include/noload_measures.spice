* no-load figures over the end of the run at {tstop}

* The earlier window must lie inside the run. A window that starts before 0 is read from 0 without failing, so the drift
* takes this find, which fails there.
.meas tran vearly_start find v(vout) at={tstop-7u}

* rail over the last 2 us
.meas tran vout_low min v(vout) from={tstop-2u} to={tstop}
.meas tran vout_high max v(vout) from={tstop-2u} to={tstop}

* drift, last 2 us against the 2 us that ended 5 us earlier
.meas tran vout_end avg v(vout) from={tstop-2u} to={tstop}
.meas tran vout_earlier avg v(vout) from={tstop-7u} to={tstop-5u}
.meas tran drift_mv param='abs(vout_end-vout_earlier)*1000 + 0*vearly_start'

* supply current over the last 2 us, with no load
.meas tran iin_end avg i(vsup) from={tstop-2u} to={tstop}
.meas tran idle_ua param='-iin_end*1e6'
