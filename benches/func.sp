* Annexrail: whole circuit from power-up through standby, wake and 1 mA
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/sequencer.spice
.param vdd=1.8
.param iload=20u
.param ifull=1m
.param tramp=1u
.param twake_after=100u

* WAKE_CYCLES = 6. The supply ramps up in {tramp}, the fastest ramp of the power-up timing, and SLEEP falls
* {twake_after} after VIN reaches 1.62 V, the datasheet's shortest wait before the first wake.
.param wc3=0 wc2=1 wc1=1 wc0=0
.include include/wake_drive.spice
.include include/powerup_drive.spice
.param tstop={tactive+10u}
XDUT VIN 0 VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN annexrail

* SRAM load: {iload} in standby and through the wake, then a 1 us ramp to {ifull} from 6 us after SLEEP
BLOAD VOUT 0 I='iload + (ifull-iload)*min(max((time-tactive)*1e6, 0), 1)'
CLOAD VOUT 0 200p

.save v(vout) v(ready) v(lowafter) i(vsup)
.tran 2n {tstop}
.include include/wake_measures.spice
.param twake_end={tactive}
.meas tran vout avg v(vout) from={tstop-2u} to={tstop}
.meas tran vout_err_mv param='abs(vout-1.2)*1000'
.end
