* annexrail_offsets: the top level of netlist/annexrail.spice for the offset bench, with
* the amplifier's, the thin comparator's and the overshoot detector's input offsets as sources in series with VREF.
* VOS_EA > 0 raises the amplifier's target, VOS_THIN > 0 raises the thin stop; each moves
* its own level by about twice the source at the rail. Keep the blocks and wires as in the top.
.subckt annexrail_offsets VIN VSS VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN vos_ea=0 vos_thin=0 vos_over=0

VOS_EA VREF_EA VREF {vos_ea}
VOS_THIN VREF_THIN VREF {vos_thin}
VOS_OVER VREF_OVER VREF {vos_over}

XBIAS VIN VSS IBIAS EA_EN PRESET OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XEA VIN VSS VREF_EA FB G IB_EA EA_EN annexrail_ea
XCC G VOUT VOUT FB VREF VIN VSS PASS_EN PRESET annexrail_cc
XDIV VOUT FB FBW VSS EA_EN FBO annexrail_div
XPASS VIN VSS G VOUT PASS_EN PRESET IB_PRESET IB_EA FBO VREF_OVER IB_OVER OVER annexrail_pass
XWAKE VIN VSS VOUT FBW VREF_THIN IB_WAKE THIN_EN G annexrail_wake
XCLAMP VIN VSS VOUT IB_CLAMP PASS_EN annexrail_clamp
XCOUT VOUT VSS annexrail_cout

CWVOUT VOUT 0 200f
CWG G 0 50f
CWFB FB 0 20f
.ends annexrail_offsets
