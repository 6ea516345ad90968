* Known-answer case for the standby entry figures: SLEEP rises at 1 us, READY falls 200 ns later and
* PASS_EN 1.1 us after that; two bumps, and a fall through 1.0 V at 4.4 us with two dips after it;
* extremes before SLEEP must not count
.param vdd=1.8
.param tentry=1u
.param tstop=8u
.param tready_at=1.2u
.param tpass_at=2.3u
.param vpeak_first=1.24
.param vpeak_second=1.22
.param vdip_first=0.83
.param vdip_second=0.78
.param vfinal=0.9

VREADY READY 0 pwl(0 0 0.3u 0 0.302u {vdd} {tready_at-1n} {vdd} {tready_at+1n} 0)
VPASS PASS_EN 0 pwl(0 0 0.1u 0 0.102u {vdd} {tpass_at-1n} {vdd} {tpass_at+1n} 0)
VOUT VOUT 0 pwl(0 0.7 0.2u 0.7 0.5u 1.3 0.8u 1.2 1.4u 1.2 1.5u {vpeak_first} 1.6u 1.2 1.9u 1.2
+ 2u {vpeak_second} 2.1u 1.2 2.4u 1.2 4.4u 1.0 5.4u 0.9 5.7u {vdip_first} 6u 0.9 6.5u 0.9
+ 6.8u {vdip_second} 7.1u 0.9 7.5u 0.9 8u {vfinal})
RVOUT VOUT 0 1k

.tran 1n {tstop}
.include ../../benches/include/entry_measures.spice
.end
