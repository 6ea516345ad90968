* Known-answer case for the wake-up figures: a rail that crosses 1.164 V twice, two bumps, two current spikes, then an end level
.param tsleep=1u
.param tstop=5u
.param vpeak_first=1.25
.param vpeak_second=1.23
.param vfirst=1.17
.param vdip=1.16
.param vsettled=1.2
.param vsag_first=1.2
.param vsag_second=1.2

VOUT VOUT 0 pwl(0 0.9 1u 0.9 1.3u {vfirst} 1.5u {vdip} 1.7u {vsettled} 2u {vpeak_first} 2.2u {vsettled} 2.5u {vpeak_second} 2.8u {vsettled} 3.5u {vsettled} 3.8u {vsag_first} 4.1u {vsag_first} 4.4u {vsag_second} 5u {vsag_second})
RVOUT VOUT 0 1k

* supply current: a 4 mA spike before SLEEP, 3 mA drawn at 1.4 us, 5 mA fed back at 3 us
VSUP SUP 0 1.8
ISUP SUP 0 pwl(0 1m 0.4u 1m 0.5u 4m 0.6u 1m 1.3u 1m 1.4u 3m 1.5u 1m 2.9u 1m 3u -5m 3.1u 1m 5u 1m)

.tran 1n {tstop}
.include ../../benches/include/wake_measures.spice
* end of the judged window, which a bench sets after the include as this case does
.param twake_end=5u
.end
