* Annexrail: wake-up from retention, then the full SRAM load ramping up at READY
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.include include/sequencer.spice
.param vdd=1.8
.param iload=0
.param ifull=2m
.param tstop=8u

* WAKE_CYCLES = 6, the floor N_MIN, so READY rises within 1 us of the SLEEP edge; a run may set the bits
.param wc3=0 wc2=1 wc1=1 wc0=0
.include include/wake_drive.spice
XDUT VIN 0 VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN annexrail

* SRAM load: the standby level {iload} until READY rises, then a 1 us ramp to {ifull}, the
* step row's slope. RAMP counts microseconds since READY rose (1 uA into 1 pF).
BRAMP 0 RAMP I='v(ready) > vdd/2 ? 1u : 0'
CRAMP RAMP 0 1p
RRAMP RAMP 0 1T
BLOAD VOUT 0 I='iload + (ifull-iload)*min(max(v(ramp), 0), 1)'
CLOAD VOUT 0 200p

.save v(vout) v(after_ready) v(ready) v(ramp) v(xdut.g) v(thin_en) i(vsup)
.tran 1n {tstop}
.include include/ready_measures.spice
.end
