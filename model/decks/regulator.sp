* Annexrail model comparison: the regulator's output against load, active mode
.include ../../netlist/annexrail.spice
.include ../../benches/include/environment.spice
.include ../../benches/include/supply.spice

XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail
ILOAD VOUT 0 1m

.control
dc iload 0.1m 2m 0.1m
wrdata regulator_sweep.txt v(vout)
.endc
.end
