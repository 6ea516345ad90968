* Annexrail model parameters: pass device current against its gate, bleed and full-on resistance
VSUP VIN 0 {vdd}
.csparam supply={vdd}

* bias block for the gate clamp, active mode
IBIASSRC 0 IBIAS 10u
RBIAS IBIAS 0 10meg
XBIAS VIN 0 IBIAS VIN 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias

XPASS VIN 0 G VOUT VIN 0 IB_PRESET IB_EA 0 VREF IB_OVER OVER annexrail_pass
VGATE G 0 {vdd}
VREFSRC VREF 0 0.6
VRAIL VOUT 0 1.2

.control
* gate at VIN: only the bleed draws on the rail
op
let i_bleed = -i(vrail)
print i_bleed

* gate sweep, rail current against gate voltage
dc vgate 0 $&supply 2m
wrdata pass_sweep.txt i(vrail)

* full gate drive, 0.2 V across the device
let rail = supply - 0.2
alter vrail dc = $&rail
alter vgate dc = 0
op
let i_full = i(vrail)
print i_full
.endc
.end
