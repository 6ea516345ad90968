* Known answer for the hand-over figures: three firings of the thin driver, one with ringing, and a glitch
* that stays inside the hysteresis band; THIN_EN falls at 3 us, 200 ns after the last stop. A run may start the
* enable inside the band or high (von_start).
* The count needs time steps well under an edge, as the comparator gives in the wake decks, hence the 20 ps limit.
.param vdd=1.8
.param tstop=4u
.param tlast=2.8u
.param glitch=0.9
.param von_start=0

.subckt wake vss
VON on vss pwl(0 {von_start} 0.5u {von_start} 0.502u 0 1u 0 1.002u 1.8 1.2u 1.8 1.202u 0 1.5u 0 1.502u 1.9 1.504u 1.7 1.506u 1.85 1.6u 1.8 1.602u 0
+ 2u 0 2.002u {glitch} 2.1u {glitch} 2.102u 0 2.6u 0 2.602u 1.8 {tlast-2n} 1.8 {tlast} 0)
.ends wake
.subckt dut
XWAKE 0 wake
VG G 0 pwl(0 1.8 2u 1.8 3u 0.7)
.ends dut
XDUT dut

VOUT VOUT 0 1.2
VTHIN THIN_EN 0 pwl(0 0 0.9u 0 0.902u 1.8 2.998u 1.8 3u 0)
.tran 1n {tstop} 0 20p
.include ../../benches/include/handover_measures.spice
.end
