* Annexrail model parameters: divider taps and current at a 1.2 V rail
VSUP VIN 0 {vdd}
VRAIL VOUT 0 1.2
XDIV VOUT FB FBW 0 VIN FBO annexrail_div

.control
op
let beta = v(fb) / v(vout)
let beta_stop = v(fbw) / v(vout)
let r_divider = -v(vout) / i(vrail)
print beta beta_stop r_divider
.endc
.end
