* Annexrail: wake-up from retention through the sequencer
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.include include/sequencer.spice
.param vdd=1.8
.param iload=0
.param tsleep=2.003u
.param tstop=6u

* WAKE_CYCLES = 6, the floor N_MIN, so READY rises within 1 us of the SLEEP edge; a run may set the bits
.param wc3=0 wc2=1 wc1=1 wc0=0
.include include/wake_drive.spice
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
