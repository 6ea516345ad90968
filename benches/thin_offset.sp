* Annexrail: thin comparator's input offset, from a slow sweep of its FBW input
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8

* the bias block with PRESET high feeds IB_WAKE; THIN_EN high
XBIAS VIN 0 IBIAS VIN VIN 0 IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XWAKE VIN 0 VOUT FBW VREF IB_WAKE VIN G annexrail_wake
* the other bias outputs sink into their own diode loads in the top level; here into 0.6 V
VIBEA IB_EA 0 0.6
VIBPRE IB_PRESET 0 0.6
VIBCL IB_CLAMP 0 0.6

* the rail held below the stop, so the thin segment conducts into a source
VOUTSRC VOUT 0 1.0
* FBW rises from 20 mV below VREF to 20 mV above in 40 us: 1 mV/us against a delay of some 10 ns
VFBW FBW 0 pwl(0 0.58 2u 0.58 42u 0.62)

.tran 10n 42u
* STOP copies the comparator's ON, which falls where FBW passes the stop
BSTOP STOP 0 V='v(xwake.on)'
.include include/thin_offset_measures.spice
.end
