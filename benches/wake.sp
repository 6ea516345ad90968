* Annexrail: wake-up from retention through the sequencer
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.include include/sequencer.spice
.param vdd=1.8
.param iload=0
.param tstop=8.5u

* WAKE_CYCLES = 6, the floor N_MIN, so READY rises within 1 us of the SLEEP edge; a run may set the bits
.param wc3=0 wc2=1 wc1=1 wc0=0
.include include/wake_drive.spice
XDUT VIN 0 VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN annexrail

* SRAM load at its standby level, through READY and on into ACTIVE
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 200p

.save v(vout) v(lowafter) v(xdut.g) v(thin_en) v(xdut.xwake.on) v(firings) v(ready) v(lighthigh) v(lightlow) i(vsup)
.tran 1n {tstop}
.include include/wake_measures.spice
.include include/handover_measures.spice
.include include/light_load_measures.spice
.end
