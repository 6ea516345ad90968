* Annexrail: output capacitor alone
.include ../netlist/annexrail_cout.spice
.param vdd=1.8

* probe through a small series resistor
VPROBE DRIVE 0 dc 0 ac 1
RPROBE DRIVE VOUT 1
XCOUT VOUT 0 annexrail_cout

.control
ac lin 5 0.5meg 1.5meg
let cpf = mag(i(vprobe))/(2*pi*frequency)*1e12
meas ac c_pf find cpf at=1meg
.endc
.end
