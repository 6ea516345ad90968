* Annexrail: loop gain by double injection at the divider's top
.include ../netlist/annexrail_bias.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8
.param iload=1e-4

* the blocks of annexrail, joined as in its top level, with the loop opened between VOUT and the divider
XBIAS VIN 0 IBIAS VIN 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XEA VIN 0 VREF FB G IB_EA VIN annexrail_ea
XCC G VOUT DIVTOP FB VREF VIN 0 VIN 0 annexrail_cc
XDIV DIVTOP FB FBW 0 VIN FBO annexrail_div
XPASS VIN 0 G VOUT VIN 0 IB_PRESET IB_EA FBO VREF IB_OVER OVER annexrail_pass
XWAKE VIN 0 VOUT FBW VREF IB_WAKE 0 G annexrail_wake
XCLAMP VIN 0 VOUT IB_CLAMP VIN annexrail_clamp
XCOUT VOUT 0 annexrail_cout
CWVOUT VOUT 0 200f
CWG G 0 50f
CWFB FB 0 20f

* injection: a voltage source in series and a current source into the divider's side
VINJ DIVTOP VOUT dc 0 ac 1
IINJ 0 DIVTOP dc 0 ac 0

* SRAM load
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 200p

.include include/loop_measures.spice
.end
