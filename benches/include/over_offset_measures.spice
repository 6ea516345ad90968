* overshoot detector offset: FBO where OVER rises, less VREF read at the pin
.meas tran vtrip find v(fbo) when v(over)='vdd/2' rise=1
.meas tran vrefpin avg v(vref) from=2u to=42u
.meas tran over_vos_mv param='(vtrip-vrefpin)*1000'
