* wake-up figures, timed from the SLEEP edge at {tsleep}
* They are judged until {twake_end}, which a deck may set after this include to end the wake before a load.
.param wake_level=1.164
.param twake_end={tstop}
.meas tran tcross when v(vout)={wake_level} rise=last from={tsleep} to={twake_end}

* LOWAFTER is the lowest VOUT since the last upward crossing of wake_level, on 1 pF: it discharges to VOUT
* through 1 mS whenever VOUT is lower, and is pulled up to VOUT when VOUT comes back above the level while it
* still reads below. Its value at the end of the run is the lowest VOUT from the last crossing on.
* The 1 ns time constant keeps the probe from cutting the timestep; the deck must save v(lowafter).
* In the operating point (time 0) the pull works both ways, because the one-sided pull and the 1 Tohm path
* made ngspice's dynamic gmin stepping fail in the whole-circuit decks.
BLOWAFTER 0 LOWAFTER I='time <= 0 || (v(vout) >= wake_level && v(lowafter) < wake_level) ? 1m*(v(vout)-v(lowafter)) : 1m*min(v(vout)-v(lowafter), 0)'
CLOWAFTER LOWAFTER 0 1p
RLOWAFTER LOWAFTER VOUT 1T
.meas tran vout_low_after min v(lowafter) from={twake_end-1n} to={twake_end}

* A rail that sags below the level after its last crossing reads 1000 us, which no row accepts.
.meas tran t_wake_us param='vout_low_after >= wake_level ? (tcross-tsleep)*1e6 : 1000'
.meas tran vout_peak max v(vout) from={tsleep} to={twake_end}
.meas tran iin_low min i(vsup) from={tsleep} to={twake_end}
.meas tran iin_peak_ma param='-iin_low*1000'
