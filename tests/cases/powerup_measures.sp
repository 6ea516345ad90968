* Known-answer case for the power-up figures: VIN reaches 1.62 V at 1 us; the rail rises from 0 V into the window
* at {tenter}, leaves it at 30 us for {vexcursion} until 32 us, and SLEEP falls at {tsleep}
.param tsupply=1u
.param tsleep=50u
.param tenter=21u
.param vexcursion=0.9
.param vend=0.9

VOUT VOUT 0 pwl(0 0 {tenter-1n} 0.7999 {tenter+1n} 0.8001 25u 0.9 29.9u 0.9 30u {vexcursion} 32u {vexcursion}
+ 32.1u 0.9 45u 0.9 49u {vend} 60u {vend})
RVOUT VOUT 0 1k

.save v(vout) v(clamp_held) v(clamp_outside)
.tran 10n 60u
.include ../../benches/include/powerup_measures.spice
.end
