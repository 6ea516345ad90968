# Wake probe and gmin stepping

Once the hand-over probe no longer made the matrix singular (see "Singular matrix in the hand-over probe"), the
operating point of the wake and wake_offsets decks still logged "Dynamic gmin stepping failed" before true gmin
stepping found it. Runs of the wake deck at tt with no load, cut to 5 ns and with one probe left out at a time, showed
that it came from LOWAFTER, the lowest-VOUT probe of the wake measures. LOWAFTER is pulled down to VOUT through 1 mS
but held from below only by its 1 Tohm resistor to VOUT. During gmin stepping the added conductance to ground is of
the same size, so the node sat near half of VOUT, and the last step without gmin did not converge.

At time 0, which is the operating point, the probe's source now pulls LOWAFTER toward VOUT in both directions
through 1 mS. The transient is unchanged, and the known-answer cases of the wake measures read as before. The wake
decks now need dynamic gmin stepping only, which completes, as in wake_ready, standby_entry and the other
whole-circuit decks (the circuit's own operating point needs it).

The wake_offsets figures of `signoff sim` at tt, before both probe changes and after them:

| Load, vos_ea, vos_thin | handover_ns | thin_firings | t_wake_us | vout_peak | light_high | light_low |
|---|---|---|---|---|---|---|
| 0, -7.5, -4.5 mV | 249.00, 248.60 | 4, 4 | 0.63997, 0.64041 | 1.2005, 1.2004 | 1.1899, 1.1899 | 1.1836, 1.1836 |
| 0, -7.5, +4.5 mV | 231.98, 231.67 | 4, 4 | 0.44766, 0.44765 | 1.2106, 1.2107 | 1.1899, 1.1899 | 1.1805, 1.1805 |
| 0, +7.5, -4.5 mV | 476.01, 476.01 | 2, 2 | 0.61310, 0.61310 | 1.2368, 1.2368 | 1.2258, 1.2258 | 1.2131, 1.2131 |
| 0, +7.5, +4.5 mV | 232.31, 228.35 | 3, 3.0001 | 0.43072, 0.43070 | 1.2300, 1.2303 | 1.2234, 1.2235 | 1.2146, 1.2146 |
| 20 uA, -7.5, -4.5 mV | 286.62, 286.36 | 5, 5 | 0.60227, 0.60253 | 1.2035, 1.2036 | 1.1893, 1.1893 | 1.1829, 1.1829 |
| 20 uA, -7.5, +4.5 mV | 270.27, 270.04 | 5, 5 | 0.60774, 0.60796 | 1.2130, 1.2130 | 1.1893, 1.1893 | 1.1830, 1.1830 |
| 20 uA, +7.5, -4.5 mV | 475.95, 475.95 | 2, 2 | 0.61279, 0.61283 | 1.2304, 1.2304 | 1.2194, 1.2194 | 1.2143, 1.2143 |
| 20 uA, +7.5, +4.5 mV | 298.27, 298.13 | 4.9977, 4 | 0.58613, 0.58622 | 1.2286, 1.2287 | 1.2193, 1.2193 | 1.2143, 1.2143 |

The last row's count dropped by one. Waveforms of both runs show a pulse of the driver enable about 0.1 ns long near
2.573 us. In the earlier run it just crossed 70 % of VDD and was counted, and in the later one it peaked inside the
hysteresis band, so it was not. The last stop is the same in both runs. Such a runt pulse sits on the threshold, so
its count follows the 0.1 to 0.2 mV change of the operating point. The 4 ns shift of handover_ns in the row with
both offsets positive at no load is the same kind of change in the driver's last fall.
