* Annexrail: output, amplifier offset and divider ratio at 1 mA
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail

* SRAM load
ILOAD VOUT 0 1m
CLOAD VOUT 0 200p

.tran 10n 4u
.meas tran vout avg v(vout) from=3u to=4u
.meas tran vfb avg v(xdut.fb) from=3u to=4u
.meas tran vrefpin avg v(vref) from=3u to=4u
.meas tran vos_mv param='(vfb-vrefpin)*1000'
.meas tran ratio param='vfb/vout'
.end
