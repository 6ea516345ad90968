* Known-answer case for the overshoot detector offset: FBO ramps 0.58 to 0.62 V from 2 us to 42 us,
* OVER rises to {vover} when FBO reaches {vat}; VREF sits at {vrefpin}
.param vdd=1.8
.param vat=0.603
.param vrefpin=0.6
.param vover=1.8
.param trise='2u + (vat-0.58)/0.04*40u'

VFBO FBO 0 pwl(0 0.58 2u 0.58 42u 0.62)
VREF VREF 0 {vrefpin}
VOVER OVER 0 pwl(0 0 {trise-1n} 0 {trise+1n} {vover})
ROVER OVER 0 1k

.tran 10n 42u
.include ../../benches/include/over_offset_measures.spice
.end
