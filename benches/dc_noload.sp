* Annexrail: output with no load in ACTIVE, from a supply ramp
.include ../netlist/annexrail.spice
.include include/environment.spice
.param vdd=1.8
.param tstop=40u

* The supply ramps from 0 so that every sample starts from the same state. With the supply on at once, the
* operating point can fail and ngspice's transient fallback may leave the overshoot detector tripped.
VSUP SUP 0 pwl(0 0 5u {vdd})
RSUP SUP SUPL 1
LSUP SUPL VIN 2n

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail

* no SRAM load, only its capacitance
CLOAD VOUT 0 200p

.save v(vout) i(vsup)
.tran 20n {tstop}
.include include/noload_measures.spice
.end
