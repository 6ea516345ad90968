# Wake-up with WAKE_CYCLES = 0

The sequencer floors WAKE at N_MIN = 6 cycles, so WAKE_CYCLES = 0 must wake the rail as well as the default. The wake
bench was run with `signoff sim signoff/annexrail.toml wake --corner tt --at wc2=0 --at wc1=0` and once more at
ss_cold (schematic, SLEEP 3 ns after a rising clock edge), with the bits all zero.

| corner | load | t_wake_us | vout_peak (V) | THIN_EN falls (us) | handover_ns |
|---|---|---|---|---|---|
| tt | 0 | 0.639 | 1.219 | 3.003 | 347 |
| tt | 20 uA | 0.538 | 1.217 | 3.003 | 288 |
| ss_cold | 0 | 0.740 | 1.218 | 3.003 | 243 |
| ss_cold | 20 uA | 0.758 | 1.214 | 3.003 | 17 |

THIN_EN falls 600 ns after it rose (6 cycles), so the floor works, and the figures equal those of the default
WAKE_CYCLES = 6. When the default was still 8, the same runs on the earlier design had read a handover_ns of -0.2 ns
at ss_cold with 20 uA: the thin segment was still switching when THIN_EN fell. The faster amplifier in WAKE (see the
note on the amplifier boost) gives the 17 ns now.
