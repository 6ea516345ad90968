* Annexrail model parameters: retention level against the standby load
VSUP VIN 0 {vdd}
IBIASSRC 0 IBIAS 10u
RBIAS IBIAS 0 10meg

* standby: amplifier, divider and bleed off, pass gate pulled to VIN
XBIAS VIN 0 IBIAS 0 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XCLAMP VIN 0 VOUT IB_CLAMP 0 annexrail_clamp
XPASS VIN 0 G VOUT 0 0 IB_PRESET IB_EA FBO VREF IB_OVER OVER annexrail_pass
XDIV VOUT FB FBW 0 0 FBO annexrail_div
ILOAD VOUT 0 0
VREFSRC VREF 0 0.6

.control
dc iload 0 20u 20u
let clamp_level = v(vout)[0]
let clamp_slope = (v(vout)[0] - v(vout)[1]) / 20u
print clamp_level clamp_slope
.endc
.end
