# READY with a slow clock

READY had no room for clock error. In the wake_ready bench at ss_cold and 20 uA, with SLEEP falling 3 ns after a
rising clock edge, it rose 0.9994 us after the SLEEP edge with a 100 ns clock and 1.0194 us with a 102 ns clock
(schematic, WAKE_CYCLES = 6). Two synchronizer flops and the state register took up to three cycles before PREP,
and PREP with six cycles of WAKE took seven more, so READY came 10 periods less 3 ns after SLEEP.

The bench itself hid the slow case. SLEEP fell at a fixed 2.003 us, which is 3 ns after an edge only for a 100 ns
clock. With a 102 ns clock the same time lies 38 ns before an edge, and the same run read a false 0.957 us.

The cycle was taken out ahead of WAKE rather than out of WAKE. WAKE stays at N_MIN = 6 cycles, because at ss_cold
and 20 uA the thin driver stops only about 30 ns before THIN_EN falls (handover_ns). The synchronizer keeps its first
flop, and the state, count and control flops act as its second stage. They see the first flop only through the
next-state logic, which leaves nearly a whole period for it to resolve, as a separate second flop would. PREP now
begins on the second rising edge after SLEEP falls, and READY comes 9 periods less the phase after SLEEP.

The wake decks take the clock from benches/include/wake_drive.spice, which has a clock_period parameter and puts
SLEEP 3 ns after the 21st rising edge at any period. The rows ready_time and ready_undershoot run at 100 and 102 ns.
With `signoff sim signoff/annexrail.toml wake_ready --corner C --schematic`:

| corner | ready_us at 100 ns | ready_us at 102 ns | ready_undershoot_mv, worst |
|---|---|---|---|
| tt | 0.8996 | 0.9176 | 21.4 (102 ns, 0 uA) |
| ss_cold | 0.8997 | 0.9177 | 37.5 (100 ns, 20 uA) |
| ff_hot | 0.8995 | 0.9175 | 52.5 (102 ns, 0 uA) |

The earlier PREP also shortens the wake time by one period. The wake bench reads t_wake 0.656 us at ss_cold and
20 uA.
