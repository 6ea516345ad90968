* Annexrail model parameters: thin segment current and its stop
.param rail=1.0
VSUP VIN 0 {vdd}
IBIASSRC 0 IBIAS 10u
RBIAS IBIAS 0 10meg

* wake-up: bias in PREP and WAKE, thin segment enabled, rail held below the stop
* no overshoot detector in this deck, so OVER is held low rather than left floating
XBIAS VIN 0 IBIAS VIN VIN 0 IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XWAKE VIN 0 VOUT FBW VREF IB_WAKE VIN G annexrail_wake
VREF VREF 0 0.6
VRAIL VOUT 0 {rail}
VFBW FBW 0 0.55
VGATE G 0 0.8

.control
* firing, FBW well below the reference
op
let thin_current = i(vrail)
print thin_current

* stop, FBW rising across the reference
dc vfbw 0.58 0.62 0.1m
wrdata thin_stop.txt i(vrail)
.endc
.end
