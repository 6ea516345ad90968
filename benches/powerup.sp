* Annexrail: power-up, the first wake and the first standby entry through the sequencer
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/sequencer.spice
.param vdd=1.8
.param iload=20u
.param ifull=2m
.param tramp=1u
.param twake_after=100u
.param tentry_after={twake_after+10u}

* WAKE_CYCLES = 6. The supply ramps up in {tramp}, SLEEP falls {twake_after} after VIN reaches 1.62 V, and it
* rises 3 ns after the first clock edge {tentry_after} after VIN reaches 1.62 V.
.param wc3=0 wc2=1 wc1=1 wc0=0
.include include/wake_drive.spice
.include include/powerup_drive.spice
.param tentry={ceil((tsupply+tentry_after)/clock_period)*clock_period+3n}
.param tstop={tentry+30u}
XDUT VIN 0 VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN annexrail

* SRAM load: {iload} in standby and through the wake, a 1 us ramp to {ifull} from 6 us after SLEEP,
* and a 1 us ramp back to {iload} from READY's fall (FALL counts microseconds)
BFALL 0 FALL I='v(ready) < vdd/2 && time > tactive ? 1u : 0'
CFALL FALL 0 1p
RFALL FALL 0 1T
BLOAD VOUT 0 I='iload + (ifull-iload)*min(max((time-tactive)*1e6, 0), 1)*(1-min(max(v(fall), 0), 1))'
CLOAD VOUT 0 200p

.save v(vout) v(ready) v(pass_en) v(lowafter) v(held) v(end_inside) v(clamp_held) v(clamp_outside) i(vsup)
.tran 2n {tstop}

.include include/powerup_measures.spice
.include include/wake_measures.spice
.param twake_end={tactive}
.include include/entry_measures.spice
.end
