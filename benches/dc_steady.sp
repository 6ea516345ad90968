* Annexrail: output at a constant load in ACTIVE, from a supply ramp
.include ../netlist/annexrail.spice
.include include/environment.spice
.param vdd=1.8
.param iload=1e-3
.param tstop=40u

* The supply ramps from 0 so that the run starts from a settled state, as in the no-load bench.
VSUP SUP 0 pwl(0 0 5u {vdd})
RSUP SUP SUPL 1
LSUP SUPL VIN 2n

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail

* SRAM load, constant
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 200p

.save v(vout) i(vsup)
.tran 20n {tstop}
.include include/steady_measures.spice
.end
