* Known-answer case for the divider figures: a rail, its FB and FBW taps, and FBW ahead of the rail at the ramp's end
.param vfb_held=0.6
.param vfbw_held=0.6138
.param vfbw_end=0.63

VOUT VOUT 0 pwl(0 1.2 1u 1.2 1.5u 0.9 2.5u 0.9 2.6u 1.2 3u 1.2)
VFB FB 0 pwl(0 {vfb_held} 1u {vfb_held} 1.5u 0.45 2.5u 0.45 2.6u 0.61 3u {vfb_held})
VFBW FBW 0 pwl(0 {vfbw_held} 1u {vfbw_held} 1.5u 0.46 2.5u 0.46 2.6u {vfbw_end} 3u {vfbw_held})
RVOUT VOUT 0 1k
RFB FB 0 1k
RFBW FBW 0 1k

.tran 1n 3u
.include ../../benches/include/div_measures.spice
.end
