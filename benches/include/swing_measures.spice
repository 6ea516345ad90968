* lowest OUT (node G) at which dG/dFB is still at least 1000 (60 dB), from a DC sweep of VFB
* FB is swept in 2 uV steps over 20 mV about VREF, far finer than the 1.2 mV of input for the full swing at 60 dB.
.control
save v(g) v(fb)
dc vfb 0.59 0.61 2u
let gain = deriv(v(g))/deriv(v(fb))
meas dc fb_low find v(fb) when gain=1000 rise=1
meas dc swing_low_v find v(g) when gain=1000 rise=1
meas dc gain_peak max gain
.endc
