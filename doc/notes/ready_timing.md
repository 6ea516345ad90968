# READY after the promised microsecond

With WAKE_CYCLES = 8, the default of the plan, READY rose 1.199 us after the SLEEP edge in the wake_ready bench
(ss_cold, 20 uA, SLEEP 3 ns after a rising clock edge): up to 300 ns of synchronizer and state register, 100 ns of
PREP and 800 ns of WAKE. The wake row promises a usable rail at 1 us, so a user waiting for READY would wait longer
than that, and one starting the load at 1 us would start it during WAKE.

READY is now the permission for the active load, and the benches' default WAKE_CYCLES is 6, the floor N_MIN. READY
then rises 0.9995 to 0.9998 us after the SLEEP edge at every corner. The ss_cold wake bench keeps N_MIN at 6: at
20 uA the thin driver stops by itself only some 17 ns before THIN_EN falls (handover_ns), so a fifth cycle would end
WAKE with the thin segment still switching.

The wake_ready bench ramps the load from its standby level to 2 mA in 1 us, starting at READY. The rail falls by at
most 52 mV below its level at READY (ff_hot, 0 uA). The 180 mV that a hand estimate gave for a gate still near the
preset does not occur, because the gate is at the standby load's level by then and the clamp keeps it from above.
