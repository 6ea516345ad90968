* Middlebrook's double injection: VINJ in series from VOUT to DIVTOP, IINJ into DIVTOP
.control
save v(vout) v(divtop) i(vinj)
ac dec 40 1k 100meg
let tv = -v(vout)/v(divtop)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 100meg

* i(vinj) flows from the injection point into the VOUT side and 1 - i(vinj) into the divider
let ti = i(vinj)/(1-i(vinj))
let loopgain = (ac1.tv*ti-1)/(ac1.tv+ti+2)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=1k
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg when gain_db=0 fall=1
let pm_deg = 180+phase_at_ugf
print pm_deg
.endc
