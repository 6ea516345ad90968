# Wake-up with WAKE_CYCLES = 0

The sequencer floors WAKE at N_MIN = 6 cycles, so WAKE_CYCLES = 0 must wake the rail as well as the default of 8.
The wake bench was run with `signoff sim signoff/annexrail.toml wake --corner tt --at wc3=0` and once more at
ss_cold (schematic, SLEEP 3 ns after a rising clock edge).

| corner | load | t_wake_us | vout_peak (V) | THIN_EN falls (us) | handover_ns |
|---|---|---|---|---|---|
| tt | 0 | 0.650 | 1.206 | 3.003 | 197 |
| tt | 20 uA | 0.604 | 1.205 | 3.003 | 81 |
| ss_cold | 0 | 0.729 | 1.206 | 3.003 | 101 |
| ss_cold | 20 uA | 0.745 | 1.204 | 3.003 | -0.2 |

THIN_EN falls 600 ns after it rose (6 cycles), so the floor works. At ss_cold with 20 uA the thin segment was still
switching when THIN_EN fell, but the rail did not dip below 1.164 V afterwards. N_MIN stays at 6.
