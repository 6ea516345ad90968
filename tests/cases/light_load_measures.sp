* Known-answer case for the light-load window: READY rises at 1 us, so the window runs from 1.5 to 6 us; two
* bumps and two dips inside it, and larger ones before READY, 0.3 us after it and 7 us after it
.param vdd=1.8
.param tstop=12u
.param tready=1u
.param vready_start=0
.param vready=1.8
.param vhigh_first=1.215
.param vhigh_second=1.23
.param vlow_first=1.19
.param vlow_second=1.17
.param tearly=0.3u
.param tlate=7u

* each bump is a triangle 40 ns wide; the large ones outside the window reach 1.26 and 1.14 V
VREADY READY 0 pwl(0 {vready_start} {tready-1n} {vready_start} {tready+1n} {vready})
VOUT VOUT 0 pwl(0 1.2
+ {tready-0.62u} 1.2 {tready-0.6u} 1.26 {tready-0.58u} 1.2 {tready-0.42u} 1.2 {tready-0.4u} 1.14 {tready-0.38u} 1.2
+ {tready+tearly-20n} 1.2 {tready+tearly} 1.26 {tready+tearly+20n} 1.2
+ {tready+tearly+30n} 1.2 {tready+tearly+50n} 1.14 {tready+tearly+70n} 1.2
+ {tready+1.48u} 1.2 {tready+1.5u} {vhigh_first} {tready+1.52u} 1.2
+ {tready+1.98u} 1.2 {tready+2u} {vlow_first} {tready+2.02u} 1.2
+ {tready+2.98u} 1.2 {tready+3u} {vhigh_second} {tready+3.02u} 1.2
+ {tready+3.48u} 1.2 {tready+3.5u} {vlow_second} {tready+3.52u} 1.2
+ {tready+tlate-20n} 1.2 {tready+tlate} 1.26 {tready+tlate+20n} 1.2
+ {tready+tlate+30n} 1.2 {tready+tlate+50n} 1.14 {tready+tlate+70n} 1.2)
RVOUT VOUT 0 1k

.tran 1n {tstop}
.include ../../benches/include/light_load_measures.spice
.end
