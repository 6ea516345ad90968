* wake-up figures, timed from the SLEEP edge at {tsleep}
.meas tran tcross when v(vout)=1.164 rise=last
.meas tran t_wake_us param='(tcross-tsleep)*1e6'
.meas tran vout_peak max v(vout) from={tsleep} to={tstop}
.meas tran iin_low min i(vsup) from={tsleep} to={tstop}
.meas tran iin_peak_ma param='-iin_low*1000'
