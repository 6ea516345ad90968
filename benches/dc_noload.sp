* Annexrail: output with no load in ACTIVE
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail

* no SRAM load, only its capacitance
CLOAD VOUT 0 200p

* The light-load loop crosses over near 0.4 MHz, so the rail is read after 15 us.
.save v(vout)
.tran 20n 20u
.meas tran vout avg v(vout) from=18u to=20u
.meas tran vearlier avg v(vout) from=13u to=15u
.meas tran drift_5us_mv param='(vout-vearlier)*1000'
.end
