* thin comparator offset: FBW where the stop output falls, less VREF read at the pin
.meas tran vtrip find v(fbw) when v(stop)='vdd/2' fall=1
.meas tran vrefpin avg v(vref) from=2u to=42u
.meas tran thin_vos_mv param='(vtrip-vrefpin)*1000'
