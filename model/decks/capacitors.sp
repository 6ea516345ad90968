* Annexrail model parameters: Miller capacitor and on-chip output capacitance
* The reactance alone counts, so the Miller capacitor's zero resistor drops out.
VPROBECC DRIVECC 0 dc 0 ac 1
XCC DRIVECC 0 0 0 0 0 0 0 0 annexrail_cc
VPROBEOUT DRIVEOUT 0 dc 1.2 ac 1
XCOUT DRIVEOUT 0 annexrail_cout

.control
ac lin 1 100k 100k
let c_comp = 1 / (2 * pi * 100k * abs(imag(1 / i(vprobecc))))
let c_out = 1 / (2 * pi * 100k * abs(imag(1 / i(vprobeout))))
print c_comp c_out
.endc
.end
