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

.tran 50n 150u
.meas tran vret_v avg v(vout) from=148u to=150u
.meas tran vearlier avg v(vout) from=138u to=140u
.meas tran drift_10us_mv param='(vret_v-vearlier)*1000'
.meas tran iin avg i(vsup) from=140u to=150u
.meas tran istby_ua param='(-iin-iload)*1e6'
.end
