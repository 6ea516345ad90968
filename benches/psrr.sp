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

* ngspice drops the AC data unless the measured nodes are saved by name
.save v(vout) v(vin)
.ac dec 20 100 10meg
.meas ac gain_vout find vdb(vout) at=10k
.meas ac gain_vin find vdb(vin) at=10k
.meas ac psrr_db param='gain_vin-gain_vout'
.end
