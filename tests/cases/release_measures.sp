* Known-answer case for the load-release figures: the rail rises to {vpeak} after the release at 5 us, falls back
* inside 1.176 to 1.224 V at {tback} and settles at {vsettled}; a spike before the release lies outside the window
.param trelease=5u
.param tstop=30u
.param vpeak=1.25
.param tback=7.5u
.param vsettled=1.203

VOUT VOUT 0 pwl(0 1.2 1u 1.2 1.1u 1.3 1.2u 1.2 5u 1.2 6u {vpeak} {tback} 1.224 {tback+1u} 1.21 20u {vsettled} 30u {vsettled})
RVOUT VOUT 0 1k

.tran 10n {tstop}
.include ../../benches/include/release_measures.spice
.end
