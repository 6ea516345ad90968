* Annexrail divider: ratio and stop tap at a 1.2 V rail, and the stop tap during a wake-up ramp
.include ../netlist/annexrail_div.spice
.param vdd=1.8

* rail from a source through its wiring, foot switch on
* The rail holds 1.2 V, falls slowly to 0.9 V and then climbs back at 3 V/us, as the thin segment drives it.
VSUP VIN 0 {vdd}
VRAIL RAILSRC 0 pwl(0 1.2 1u 1.2 1.5u 0.9 2.5u 0.9 2.6u 1.2 3u 1.2)
RRAIL RAILSRC VOUT 10
XDIV VOUT FB FBW 0 VIN FBO annexrail_div

* amplifier input on FB, stop comparator input on FBW
CFB FB 0 300f
CFBW FBW 0 100f

.save v(vout) v(fb) v(fbw)
.tran 1n 3u
.include include/div_measures.spice
.end
