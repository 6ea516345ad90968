* Annexrail model parameters: amplifier error at FB against its gate level
.param gate_low=0.70
.param gate_high=0.80
.csparam gate_low={gate_low}
.csparam gate_high={gate_high}
VSUP VIN 0 {vdd}

* reference and bias as in the benches
VREFSRC REFSRC 0 0.6
RREF REFSRC VREF 1k
IBIASSRC 0 IBIAS 10u
RBIAS IBIAS 0 10meg
XBIAS VIN 0 IBIAS VIN 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias

* amplifier with the pass device and its clamp on the gate, rail held at 1.2 V
XEA VIN 0 VREF FB G IB_EA VIN annexrail_ea
XPASS VIN 0 G VOUT VIN 0 IB_PRESET IB_EA 0 VREF IB_OVER OVER annexrail_pass
VRAIL VOUT 0 1.2

* gate servo, FB moves until the gate sits at TARGET
VTARGET TARGET 0 {gate_low}
BSERVO FB 0 V=0.6+V(TARGET)-V(G)

.control
* error at the two gate levels
op
let gate_at_low = v(g)
let error_at_low = v(fb) - v(vref)
print gate_at_low error_at_low
alter vtarget dc = $&gate_high
op
let gate_at_high = v(g)
let error_at_high = v(fb) - v(vref)
print gate_at_high error_at_high
.endc
.end
