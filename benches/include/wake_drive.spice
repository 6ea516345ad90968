* sequencer drive of the whole-circuit decks: clock with 2 ns edges, reset until 0.5 us,
* WAKE_CYCLES from the bits {wc3} to {wc0}, and the sequencer with its buffers
.param clock_period=100n

* SLEEP falls 3 ns after the 21st rising clock edge, the slowest phase for the synchronizer,
* at any clock period. It rises again at {tentry}, which a deck may set after this include.
* The default of 1 s lies beyond any run.
.param tsleep={20*clock_period+3n}
.param tentry=1

VCLK CLK 0 pulse(0 {vdd} 0 2n 2n {clock_period/2-2n} {clock_period})
VRST RST_N 0 pwl(0 0 0.5u 0 0.502u {vdd})
VSLEEP SLEEP 0 pwl(0 {vdd} {tsleep-1n} {vdd} {tsleep+1n} 0 {tentry-1n} 0 {tentry+1n} {vdd})
VWC3 WC3 0 {wc3*vdd}
VWC2 WC2 0 {wc2*vdd}
VWC1 WC1 0 {wc1*vdd}
VWC0 WC0 0 {wc0*vdd}
XCTRL CLK RST_N SLEEP WC3 WC2 WC1 WC0 VIN 0 EA_EN PASS_EN PRESET THIN_EN READY annexrail_ctrl
