# Crossing corners

The sign-off corners tie process, supply, temperature and passives together (ss at 1.62 V and -20 C with res
and cap high, ff at 1.98 V and 85 C with res and cap low). The crossings pull them apart: supply and temperature
against process, and the passives against the transistors.

| corner | process | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -20 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ss_hot_lv | ss | 1.62 V | 85 C | high |
| ff_cold_hv | ff | 1.98 V | -20 C | low |
| ss_passives_low | ss | 1.62 V | -20 C | low |
| ff_passives_high | ff | 1.98 V | 85 C | high |

`make crossings` runs eight benches at each of these corners, from crossings/annexrail_crossings.toml, which includes
the sign-off configuration and adds the corners. Every row of those benches is judged there, including the rows that
the sign-off holds at typical alone:

| bench | rows | loads or samples |
|---|---|---|
| iq | iq | 0.1 and 2 mA |
| dc_1ma | vout_1ma, vout_1ma_12mv, ea_offset | 30 mismatch samples |
| loop | phase_margin | 0.1 and 2 mA |
| wake | wake_time, wake_overshoot, wake_inrush, light_load_high, light_load_low, handover | 0 and 20 uA |
| retention | retention, standby_current | 0 and 20 uA |
| retention | retention_mismatch | 0 and 20 uA, 30 mismatch samples |
| thin_offset | thin_offset | 30 mismatch samples |
| dc_steady | steady_low, steady_high, steady_idle | 1 and 2 mA |
| psrr | psrr_10k | 1 mA |

The other rows of the sign-off (function_tt, function_all, undershoot, cout_mim, the model, sequencer and flow
rows, ready_time, ready_undershoot, the rows with offsets at 3 sigma, ea_swing, entry_low, entry_high, the
release and no-load rows and over_offset) are not run by the sweep. The amplifier and the divider are simulated from their extracted
layouts, as in CI.

The script runs each bench at each corner with `signoff sim` and keeps every run's log, values and exit status under
build/crossings/. It then counts the figures that each bench owes at each corner (one per load, two for a 3 sigma
row) and fails, naming the bench, corner and row, when a figure is missing or garbled or a run ended with a status
other than 0. The sweep is not part of CI, but three of its corners are (see below).

## Figures

Worst value of each row at each corner, as printed by `make crossings` on the design with the stop comparator's
hysteresis (mismatch rows with 30 samples, 3 sigma or sigma as in the row). That run used the earlier script, which
kept the row lines it found and did not count the figures, and it came before the wake time's stay-above rule. Every
cell of the table holds a figure from it, but the sweep has not been repeated with the counting script.

| row | limit | ss_cold_hv | ff_hot_lv | ss_hot_lv | ff_cold_hv | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| ea_offset | at most 2.5 mV | 2.189 | 2.149 | 2.156 | 2.198 | 2.259 | 2.138 |
| handover | at least 100 ns | 172 | 399.8 | 136.1 | 432 | 470.5 | 201.8 |
| iq | at most 110 uA | 77.18 | 73.48 | 67.5 | 84.97 | 72.04 | 76.89 |
| light_load_high | at least 1.176, at most 1.224 V | 1.212 | 1.219 | 1.219 | 1.219 | 1.208 | 1.222 |
| light_load_low | at least 1.176, at most 1.224 V | 1.2 | 1.206 | 1.199 | 1.201 | 1.197 | 1.209 |
| phase_margin | at least 45 deg | 47.76 | 55.59 | 67.61 | 61.44 | 59.7 | 66.27 |
| retention | at least 0.8, at most 1 V | 0.9488 | 0.9546 | 0.9565 | 0.8668 | 0.8616 | 0.9723 |
| retention_mismatch | at least 0.8, at most 1 V | 0.9803 | 0.9778 | 0.9855 | 0.8384 | 0.8308 | 0.9956 |
| standby_current | at most 1 uA | 3.94 (missed) | 5.248 (missed) | 3.848 (missed) | 5.354 (missed) | 3.767 (missed) | 5.554 (missed) |
| thin_offset | at most 1.5 mV | 1.379 | 1.355 | 1.354 | 1.349 | 1.416 | 1.294 |
| vout_1ma | at least 1.176, at most 1.224 V | 1.213 | 1.187 | 1.187 | 1.213 | 1.186 | 1.187 |
| vout_1ma_12mv | at least 1.188, at most 1.212 V | 1.213 (missed) | 1.187 (missed) | 1.187 (missed) | 1.213 (missed) | 1.186 (missed) | 1.187 (missed) |
| wake_inrush | at most 15 mA | 2.161 | 1.341 | 0.9511 | 2.66 | 1.312 | 2.115 |
| wake_overshoot | at most 1.26 V | 1.212 | 1.221 | 1.219 | 1.219 | 1.213 | 1.224 |
| wake_time | at most 1 us | 0.719 | 0.4947 | 0.7529 | 0.4604 | 0.4205 | 0.6953 |

In that sweep every row of the six benches held at every crossing corner, apart from the two stretch rows, which
were missed as at the sign-off corners. Its tightest cases were the phase margin at ss_cold_hv (47.8 degrees at
2 mA) and the hand-over at ss_hot_lv (136 ns, against 217 ns in the run before the hysteresis). The sweep came
before the light-load work, which added phase_margin_light, and that row is missed at ss_hot_lv in CI (below), so
the sweep says nothing of the present circuit until it is run again.

## In CI

signoff/annexrail_crossings.toml runs three corners in CI: ss_cold_hv and ss_hot_lv, which have the least loop
and hand-over margin, and ff_hot_lv, where the overshoot detector's first stage has the least headroom. It
includes the same cells and benches as the sign-off configuration, from a common file, and the three corners
from a second common file that crossings/annexrail_crossings.toml includes too. Every crossing corner returns the
bias generator's 10 Mohm and 1 pF to VIN, where the sign-off corners return them to ground, so the two sides are
both run. The configuration does not include the locked limits, whose corners would add to its own, so it states
its rows itself with the limits of the sign-off rows of the same names. It has the rows of the wake and loop
benches that were mended here, one more on the loop at light load, supply rejection, and the rail and the supply
current at a constant load, at each corner and over 30 mismatch samples at ff_hot_lv:

<!-- typed out by doc/results.py from the sign-off run: results-crossings -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| steady_low, lowest VOUT over the last 20 us at a constant 1 and 2 mA | 1.176 to 1.224 V | 1.1985 to 1.1990 V | ff_hot_lv, 1 mA | extracted | met |
| steady_high, highest VOUT in the same window | 1.176 to 1.224 V | 1.1985 to 1.1990 V | ff_hot_lv, 1 mA | extracted | met |
| steady_idle, input less load in the same window | at most 110 uA | 71.3 uA | ff_hot_lv, 2 mA | extracted | met |
| wake_time, wake from retention, 0 and 20 uA | at most 1 us | 0.621 us | ss_hot_lv, 0 uA | extracted | met |
| wake_overshoot, highest VOUT in the wake | at most 1.26 V | 1.2167 V | ff_hot_lv, 20 uA | extracted | met |
| handover, last thin stop before THIN_EN falls | at least 100 ns | 272 ns | ss_hot_lv, 0 uA | extracted | met |
| light_load_high, highest VOUT 0.5 to 5 us after READY | 1.176 to 1.224 V | 1.2030 to 1.2107 V | ff_hot_lv, 0 uA | extracted | met |
| light_load_low, lowest VOUT in the same window | 1.176 to 1.224 V | 1.1929 to 1.1999 V | ss_cold_hv, 20 uA | extracted | met |
| phase_margin, loop at 0.1 and 2 mA | at least 45 deg | 47.7 deg | ss_cold_hv, 2 mA | extracted | met |
| phase_margin_light, loop at 0 and 20 uA | at least 45 deg | 42.1 deg | ss_hot_lv, 0 uA | extracted | missed, pending |
| psrr_10k, supply rejection at 10 kHz and 1 mA | at least 40 dB | 42.0 dB | ss_hot_lv | extracted | met |
| steady_mismatch_low, lowest VOUT at a constant 1 mA, every one of 30 samples | 1.176 to 1.224 V | 1.1926 to 1.2056 V | ff_hot_lv, 1 mA, sample 25 | extracted | met |
| steady_mismatch_high, highest VOUT in the same runs | 1.176 to 1.224 V | 1.1926 to 1.2056 V | ff_hot_lv, 1 mA, sample 25 | extracted | met |
| steady_mismatch_idle, input less load in the same runs | at most 110 uA | 66.1 uA | ff_hot_lv, 1 mA, sample 26 | extracted | met |
<!-- end of results-crossings -->

The table is typed out by doc/results.py from the CI run of the commit that holds it: the worst figure over the
three corners and the loads, with the amplifier and the divider extracted and the wake time under the
stay-above rule. The light-load margin is lowest with no load at ss_hot_lv, and it is missed at ff_hot_lv too
(44.3 degrees); the row stands in signoff/pending with its figure until the loop is mended.

The dc_steady and psrr benches were also run alone at all six crossing corners (`BENCHES="dc_steady psrr"
crossings/run.sh`, 12 runs, every figure present) on the detector as it now stands: VOUT stayed flat at 1.1985 to
1.1991 V over the last 20 us at 1 and 2 mA, the supply current less the load read 48.8 to 80.5 uA, and the supply
rejection 41.96 to 47.24 dB. The rest of the sweep was not run again.

## Cases that were mended

An earlier run of the same sweep, before the hand-over assist of annexrail_wake, missed handover at ss_hot_lv
(9.4 ns, 20 uA) and light_load_high at ff_hot_lv and ff_passives_high (1.2275 and 1.2300 V). The first version of
the assist then read a wake-up peak of 1.276 V at ss_cold_hv, 20 uA, because its sink grew with the supply. The
assist is now a mirror of the block's bias, and the bleed comes on with PASS_EN; both changes are described in
the hand-over and light-load notes. The wake cases at ss_cold_hv and ss_hot_lv are now run in CI by the
configuration above. Light load at ff_hot_lv and ff_passives_high is run by `make crossings` only.
