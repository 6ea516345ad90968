* Annexrail: load step 0.1 to 2 mA and back, 1 us edges
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8
.param tstep=5u
.param trelease=15u
.param tstop=25u

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail

* SRAM load
ILOAD VOUT 0 pwl(0 0.1m {tstep} 0.1m {tstep+1u} 2m {trelease} 2m {trelease+1u} 0.1m)
CLOAD VOUT 0 200p

.tran 5n {tstop}
.include include/step_measures.spice
.end
