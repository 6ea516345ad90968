* Annexrail model parameters: the rail's draw in standby above the clamp's level
VSUP VIN 0 {vdd}
VREFSRC REFSRC 0 0.6
RREF REFSRC VREF 1k
IBIASSRC 0 IBIAS 10u
RBIAS IBIAS 0 10meg

* standby: amplifier, divider, thin segment and active bleed off, pass gate pulled to VIN
XBIAS VIN 0 IBIAS 0 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XCLAMP VIN 0 VOUT IB_CLAMP 0 annexrail_clamp
XPASS VIN 0 G VOUT 0 0 IB_PRESET IB_EA FBO VREF IB_OVER OVER annexrail_pass
XDIV VOUT FB FBW 0 0 FBO annexrail_div
XWAKE VIN 0 VOUT FBW VREF IB_WAKE 0 G annexrail_wake

* Held at the active level the follower is off, so the rail only feeds the bleed and leakage.
VRAIL VOUT 0 1.2

.control
op
let standby_draw = -i(vrail)
print standby_draw
.endc
.end
