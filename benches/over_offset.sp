* Annexrail: overshoot detector's input offset, from a slow sweep of its FBO input
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8

* the bias block with EA_EN high feeds IB_OVER; PRESET low, PASS_EN high as in ACTIVE
XBIAS VIN 0 IBIAS VIN 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XPASS VIN 0 G VOUT VIN 0 IB_PRESET IB_EA FBO VREF IB_OVER OVER annexrail_pass
* the gate held where the pass device carries about 1 mA into a source at the rail's level
VG G 0 {vdd-0.9}
VOUTSRC VOUT 0 1.2
VIBWAKE IB_WAKE 0 0.6
VIBCLAMP IB_CLAMP 0 0.6

* FBO rises from 20 mV below VREF to 20 mV above in 40 us: 1 mV/us against a delay of some 50 ns
VFBO FBO 0 pwl(0 0.58 2u 0.58 42u 0.62)

.tran 10n 42u
.include include/over_offset_measures.spice
.end
