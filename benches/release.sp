* Annexrail: load release from 2 mA to {ilow} in 1 us, ACTIVE
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8
.param ilow=0
.param trelease=5u
.param tstop=30u

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail

* SRAM load
ILOAD VOUT 0 pwl(0 2m {trelease} 2m {trelease+1u} {ilow})
CLOAD VOUT 0 200p

.save v(vout) i(vsup)
.tran 5n {tstop}
.include include/release_measures.spice
.end
