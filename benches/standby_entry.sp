* Annexrail: standby entry through the sequencer from ACTIVE at 2 mA, with the load stopping in the drain
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/supply.spice
.include include/sequencer.spice
.param vdd=1.8
.param iload=0
.param ifull=2m
.param tstop=42u

* WAKE_CYCLES = 6. SLEEP rises 3 ns after a rising clock edge, 0.6 us after the load has
* reached 2 mA.
.param wc3=0 wc2=1 wc1=1 wc0=0
.include include/wake_drive.spice
.param tentry={45*clock_period+3n}
XDUT VIN 0 VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN annexrail

* SRAM load: {iload} in retention, a 1 us ramp to {ifull} from READY's rise and a 1 us ramp back
* to {iload} from READY's fall. RISE and FALL count microseconds since those edges (1 uA into 1 pF).
BRISE 0 RISE I='v(ready) > vdd/2 ? 1u : 0'
CRISE RISE 0 1p
RRISE RISE 0 1T
BFALL 0 FALL I='v(ready) < vdd/2 && v(rise) > 0.5 ? 1u : 0'
CFALL FALL 0 1p
RFALL FALL 0 1T
BLOAD VOUT 0 I='iload + (ifull-iload)*min(max(v(rise), 0), 1)*(1-min(max(v(fall), 0), 1))'
CLOAD VOUT 0 200p

.save v(vout) v(ready) v(pass_en) v(held) v(end_inside)
.tran 2n {tstop}
.include include/entry_measures.spice
.end
