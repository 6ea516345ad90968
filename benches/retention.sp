* Annexrail: retention level and standby current from a supply ramp
.include ../netlist/annexrail.spice
.include include/environment.spice
.param vdd=1.8
.param iload=0

* supply ramps up in 10 us
VSUP SUP 0 pwl(0 0 10u {vdd})
RSUP SUP SUPL 1
LSUP SUPL VIN 2n

* standby, static controls
XDUT VIN 0 VOUT VREF IBIAS 0 0 0 0 annexrail

* SRAM load
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 200p

* The trim loop settles within 1 mV by about 250 us at every corner, so the level is read at 350 us.
.tran 50n 350u
.meas tran vret_v avg v(vout) from=348u to=350u
.meas tran vearlier avg v(vout) from=338u to=340u
.meas tran drift_10us_mv param='(vret_v-vearlier)*1000'
.meas tran iin avg i(vsup) from=340u to=350u
.meas tran istby_ua param='(-iin-iload)*1e6'
.end
