* Annexrail: quiescent current, active
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8
.param iload=1e-4

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail

* SRAM load
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 200p

* Idle currents come from a transient, because a failed operating point would fall back to one silently.
.tran 10n 4u
.meas tran iin avg i(vsup) from=3u to=4u
.meas tran iq_ua param='(-iin-iload)*1e6'
.end
