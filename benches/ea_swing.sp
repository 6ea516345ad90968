* Annexrail: amplifier output swing, lowest OUT with at least 60 dB of gain
.include ../netlist/annexrail_bias.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8

* amplifier with its bias, loaded by the pass gate and the Miller network; the rail held at 1.2 V
XBIAS VIN 0 IBIAS VIN 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XEA VIN 0 VREF FB G IB_EA VIN annexrail_ea
XPASS VIN 0 G VOUT VIN 0 IB_PRESET IB_EA 0 VREF IB_OVER OVER annexrail_pass
XCC G VOUT VOUT FB VREF VIN 0 VIN 0 annexrail_cc
VOUT VOUT 0 1.2
VIBWAKE IB_WAKE 0 0.6
VIBCLAMP IB_CLAMP 0 0.6

* FB from the divider's tap resistance
VFB FBSRC 0 0.6
RFB FBSRC FB 42k

.include include/swing_measures.spice
.end
