* Known-answer case for the first-load figures: READY rises at 2.2 us, 1.2 us after SLEEP; the rail
* is 1.19 V at READY and then dips twice; a deeper dip before READY must not count
.param vdd=1.8
.param tsleep=1u
.param tstop=5u
.param tready_at=2.2u
.param vdip_first=1.11
.param vdip_second=1.13

VREADY READY 0 pwl(0 0 {tready_at-1n} 0 {tready_at+1n} {vdd})
VOUT VOUT 0 pwl(0 0.9 1.5u 0.9 1.6u 1.05 1.7u 1.19 2.5u 1.19 2.8u {vdip_first} 3.1u 1.19 3.6u {vdip_second} 3.9u 1.19 5u 1.19)
RVOUT VOUT 0 1k

.tran 1n {tstop}
.include ../../benches/include/ready_measures.spice
.end
