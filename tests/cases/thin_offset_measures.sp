* Known-answer case for the thin comparator offset: FBW ramps 0.58 to 0.62 V from 2 us to 42 us,
* STOP falls when FBW reaches {vstop}; VREF sits at {vrefpin}
.param vdd=1.8
.param vstop=0.603
.param vrefpin=0.6
.param tfall='2u + (vstop-0.58)/0.04*40u'

VFBW FBW 0 pwl(0 0.58 2u 0.58 42u 0.62)
VREF VREF 0 {vrefpin}
VSTOP STOP 0 pwl(0 {vdd} {tfall-1n} {vdd} {tfall+1n} 0)
RSTOP STOP 0 1k

.tran 10n 42u
.include ../../benches/include/thin_offset_measures.spice
.end
