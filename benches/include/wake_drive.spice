* sequencer drive of the wake-up decks: 10 MHz clock with 2 ns edges, reset until 0.5 us,
* SLEEP falling at {tsleep} (3 ns after a rising edge, the slowest phase for the synchronizer),
* WAKE_CYCLES from the bits {wc3} to {wc0}, and the sequencer with its buffers
VCLK CLK 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
VRST RST_N 0 pwl(0 0 0.5u 0 0.502u {vdd})
VSLEEP SLEEP 0 pwl(0 {vdd} {tsleep-1n} {vdd} {tsleep+1n} 0)
VWC3 WC3 0 {wc3*vdd}
VWC2 WC2 0 {wc2*vdd}
VWC1 WC1 0 {wc1*vdd}
VWC0 WC0 0 {wc0*vdd}
XCTRL CLK RST_N SLEEP WC3 WC2 WC1 WC0 VIN 0 EA_EN PASS_EN PRESET THIN_EN READY annexrail_ctrl
