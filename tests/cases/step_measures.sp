* Known-answer case for the load-step figures: an 80 mV dip under load, a deeper one and a spike outside the windows
.param tstep=5u
.param trelease=15u
.param tstop=25u

VOUT VOUT 0 pwl(0 1.2 2u 1.2 2.1u 1.3 2.2u 1.2 5u 1.2 7u 1.12 9u 1.2 15u 1.2 16u 1.25 17u 1.2 20u 1.1 21u 1.2 25u 1.2)
RVOUT VOUT 0 1k

.tran 10n {tstop}
.include ../../benches/include/step_measures.spice
.end
