* Annexrail divider: ratio and stop tap at a 1.2 V rail
.include ../netlist/annexrail_div.spice
.param vdd=1.8

* rail from a source through its wiring, foot switch on
VSUP VIN 0 {vdd}
VRAIL RAILSRC 0 1.2
RRAIL RAILSRC VOUT 10
XDIV VOUT FB FBW 0 VIN annexrail_div

* amplifier input on FB, stop comparator input on FBW
CFB FB 0 300f
CFBW FBW 0 100f

.tran 10n 1u
.meas tran vout avg v(vout) from=0.5u to=1u
.meas tran vfb avg v(fb) from=0.5u to=1u
.meas tran vfbw avg v(fbw) from=0.5u to=1u
.meas tran div_ratio param='vfb/vout'
.meas tran stop_ratio param='vfbw/vout'
.end
