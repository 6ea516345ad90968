* annexrail: top level of the regulator and header
.subckt annexrail VIN VSS VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN

XBIAS VIN VSS IBIAS EA_EN PRESET OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XEA VIN VSS VREF FB G IB_EA EA_EN annexrail_ea
XCC G VOUT VOUT FB VREF VIN VSS PASS_EN PRESET annexrail_cc
XDIV VOUT FB FBW VSS EA_EN FBO annexrail_div
XPASS VIN VSS G VOUT PASS_EN PRESET IB_PRESET IB_EA FBO VREF IB_OVER OVER annexrail_pass
XWAKE VIN VSS VOUT FBW VREF IB_WAKE THIN_EN G annexrail_wake
XCLAMP VIN VSS VOUT IB_CLAMP PASS_EN annexrail_clamp
XCOUT VOUT VSS annexrail_cout

* top-level wiring: the rail runs past every block, G across the pass array
CWVOUT VOUT 0 200f
CWG G 0 50f
CWFB FB 0 20f
.ends annexrail
