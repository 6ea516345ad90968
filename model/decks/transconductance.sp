* Annexrail model parameters: amplifier output current per input volt with its gate held
.param gate_ref=0.75
.param fb_balance=0.6
.csparam fb_low={fb_balance - 1m}
.csparam fb_high={fb_balance + 1m}
VSUP VIN 0 {vdd}

* reference and bias as in the benches
VREFSRC REFSRC 0 0.6
RREF REFSRC VREF 1k
IBIASSRC 0 IBIAS 10u
RBIAS IBIAS 0 10meg
XBIAS VIN 0 IBIAS VIN 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias

* amplifier with the pass device on its gate, gate and FB held
XEA VIN 0 VREF FB G IB_EA VIN annexrail_ea
XPASS VIN 0 G VOUT VIN 0 IB_PRESET IB_EA 0 VREF IB_OVER OVER annexrail_pass
VRAIL VOUT 0 1.2
VGATE G 0 {gate_ref}
VFB FB 0 {fb_balance}

.control
dc vfb $&fb_low $&fb_high 2m
let ea_gm = (i(vgate)[1] - i(vgate)[0]) / 2m
print ea_gm
.endc
.end
