* Annexrail: wake-up from retention through the sequencer
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.include include/sequencer.spice
.param vdd=1.8
.param iload=0
.param tsleep=2.003u
.param tstop=6u

* 10 MHz clock with 2 ns edges; reset, then SLEEP falls just after a rising edge
VCLK CLK 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
VRST RST_N 0 pwl(0 0 0.5u 0 0.502u {vdd})
VSLEEP SLEEP 0 pwl(0 {vdd} {tsleep-1n} {vdd} {tsleep+1n} 0)

* WAKE_CYCLES, 8 unless a run sets the bits
.param wc3=1 wc2=0 wc1=0 wc0=0
VWC3 WC3 0 {wc3*vdd}
VWC2 WC2 0 {wc2*vdd}
VWC1 WC1 0 {wc1*vdd}
VWC0 WC0 0 {wc0*vdd}

XCTRL CLK RST_N SLEEP WC3 WC2 WC1 WC0 VIN 0 EA_EN PASS_EN PRESET THIN_EN READY annexrail_ctrl
XDUT VIN 0 VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN annexrail

* SRAM load in standby
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 200p

.save v(vout) v(xdut.g) v(thin_en) v(xdut.xwake.on) i(vsup)
.tran 1n {tstop}
.meas tran vstart find v(vout) at=2u
.include include/wake_measures.spice
.meas tran tthinoff when v(thin_en)='vdd/2' fall=1
.meas tran vg_thin_off find v(xdut.g) when v(thin_en)='vdd/2' fall=1

* hand-over inside WAKE: how long the thin driver had been off by itself when THIN_EN fell
.meas tran tthinlast when v(xdut.xwake.on)='vdd/2' fall=last
.meas tran handover_ns param='(tthinoff-tthinlast)*1e9'
.end
