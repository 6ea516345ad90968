* Known-answer case for the load-release figures: release edge 5 to 6 us, the rail peaks at {vpeak} at 6 us and is
* back at 1.224 V at {tback}; a second excursion to {vsecond} from 15 to 16 us, blips of {dfirst} and {dlast} at
* 28.5 and 29.5 us around {vsettled}, and a ring of {vring} over the last 2 us; a spike before the release is outside
.param trelease=5u
.param tstop=30u
.param ilow=0
.param vpeak=1.25
.param tback=7.5u
.param vsecond=1.21
.param vsettled=1.203
.param dfirst=0
.param dlast=0
.param vring=0
.param iidle=43u

VBASE BASE 0 pwl(0 1.2 1u 1.2 1.1u 1.3 1.2u 1.2 5u 1.2 6u {vpeak} {tback} 1.224 {tback+1u} 1.21 14u 1.21
+ 15u {vsecond} 16u {vsecond} 17u 1.21 20u {vsettled} 28.4u {vsettled} 28.5u {vsettled+dfirst} 28.6u {vsettled}
+ 29.4u {vsettled} 29.5u {vsettled+dlast} 29.6u {vsettled} 30u {vsettled})
VRING VOUT BASE sin(0 {vring} 5meg 28u)
RVOUT VOUT 0 1k

* supply draws 2.1 mA before the release and the load plus {iidle} at the end, doubled for the last 1 us by {iboost}
.param iboost=0
VSUP SUP 0 1.8
ISUP SUP 0 pwl(0 2.1m 5u 2.1m 6u {ilow+iidle} 29u {ilow+iidle} 29.001u {ilow+iidle+iboost} 30u {ilow+iidle+iboost})

.save v(vout) i(vsup)
.tran 2n {tstop}
.meas tran vrel_avg avg v(vout) from={tstop-2u} to={tstop}
.include ../../benches/include/release_measures.spice
.end
