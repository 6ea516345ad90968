* Annexrail: supply rejection at 1 mA
.include ../netlist/annexrail.spice
.include include/environment.spice
.param vdd=1.8

* supply with a 1 V AC stimulus behind its wiring
VSUP SUP 0 {vdd} ac 1
RSUP SUP SUPL 1
LSUP SUPL VIN 2n

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail

* SRAM load
ILOAD VOUT 0 1m
CLOAD VOUT 0 200p

* In a .meas line ngspice tries to add vdb() to its save list and warns that it can't parse it, so the
* figures are measured in a control block on the saved vectors.
.save v(vout) v(vin)
.control
ac dec 20 100 10meg
meas ac gain_vout find vdb(vout) at=10k
meas ac gain_vin find vdb(vin) at=10k
let psrr = gain_vin - gain_vout
echo psrr_db = $&psrr
.endc
.end
