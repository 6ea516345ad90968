* Known-answer case for the no-load figures: the rail sits at 1.2 V, ramps by {vramp} from 20 to 30 us, steps by
* {vstep} at {tstep}, and has blips of {dfirst} and {dlast} at 28.5 and 29.5 us; the supply draws 1 mA until
* 27 us, then {iidle}, and {iboost} more over the last 1 us
.param tstop=30u
.param vramp=0
.param vstep=0
.param tstep=26u
.param dfirst=0
.param dlast=0
.param iidle=43u
.param iboost=0

VBASE BASE 0 pwl(0 1.2 28.4u 1.2 28.5u {1.2+dfirst} 28.6u 1.2 29.4u 1.2 29.5u {1.2+dlast} 29.6u 1.2 30u 1.2)
VRAMP RAMP BASE pwl(0 0 20u 0 30u {vramp})
VSTEP VOUT RAMP pwl(0 0 {tstep} 0 {tstep+1n} {vstep})
RVOUT VOUT 0 1k

VSUP SUP 0 1.8
ISUP SUP 0 pwl(0 1m 26.999u 1m 27u {iidle} 29u {iidle} 29.001u {iidle+iboost} 30u {iidle+iboost})

.save v(vout) i(vsup)
.tran 2n {tstop}
.meas tran vout_avg avg v(vout) from={tstop-2u} to={tstop}
.include ../../benches/include/noload_measures.spice
.end
