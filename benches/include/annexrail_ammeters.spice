* annexrail_ammeters: the top level of netlist/annexrail.spice for the quiescent-current bench, with a 0 V
* source in every block's VIN and VOUT pin and in the amplifier's two bias feeds. Each source reads the current
* into its block. Keep the blocks and wires as in the top.
.subckt annexrail_ammeters VIN VSS VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN

* supply pins
VAM_BIAS VIN VIN_BIAS 0
VAM_EA VIN VIN_EA 0
VAM_CC VIN VIN_CC 0
VAM_PASS VIN VIN_PASS 0
VAM_WAKE VIN VIN_WAKE 0
VAM_CLAMP VIN VIN_CLAMP 0

* rail pins
VAMOUT_CC VOUT VOUT_CC 0
VAMOUT_DIV VOUT VOUT_DIV 0
VAMOUT_PASS VOUT VOUT_PASS 0
VAMOUT_WAKE VOUT VOUT_WAKE 0
VAMOUT_CLAMP VOUT VOUT_CLAMP 0
VAMOUT_COUT VOUT VOUT_COUT 0

* amplifier bias, from the bias block's mirror and the pass block's sense replica
VAMIB_BIAS IB_EA IB_EA_BIAS 0
VAMIB_PASS IB_EA IA_PASS 0

XBIAS VIN_BIAS VSS IBIAS EA_EN PRESET OVER IB_EA_BIAS IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XEA VIN_EA VSS VREF FB G IB_EA EA_EN annexrail_ea
XCC G VOUT_CC VOUT_CC FB VREF VIN_CC VSS PASS_EN PRESET annexrail_cc
XDIV VOUT_DIV FB FBW VSS EA_EN FBO annexrail_div
XPASS VIN_PASS VSS G VOUT_PASS PASS_EN PRESET IB_PRESET IA_PASS FBO VREF IB_OVER OVER annexrail_pass
XWAKE VIN_WAKE VSS VOUT_WAKE FBW VREF IB_WAKE THIN_EN G annexrail_wake
XCLAMP VIN_CLAMP VSS VOUT_CLAMP IB_CLAMP PASS_EN annexrail_clamp
XCOUT VOUT_COUT VSS annexrail_cout

CWVOUT VOUT 0 200f
CWG G 0 50f
CWFB FB 0 20f
.ends annexrail_ammeters
