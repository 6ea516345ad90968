# Phase margin at light load

The specification asks for 45 degrees of phase margin at 0.1 and 2 mA, and the phase_margin row holds at every
sign-off and crossing corner. The plan also runs the loop bench at the standby loads of 0 and 20 uA, since READY
permits the load but does not force it, so the regulator can sit in ACTIVE with almost no load. The configuration
of the crossing corners judges that case in its row phase_margin_light, with the same 45 degree bar. The row is
missed:

| corner | 0 uA | 20 uA | run |
|---|---|---|---|
| tt | 42.7 | 45.4 | `signoff sim` of the loop bench, sign-off configuration, loads set to 0 and 20 uA |
| ss_cold | 40.4 | 50.2 | the same run |
| ff_hot | 51.6 | 43.9 | the same run |
| ss_cold_hv | 45.9 | 53.6 | `signoff sim` of the crossing configuration's loop bench |
| ss_hot_lv | 40.2 | 44.5 | the same run |

All figures are in degrees, with the amplifier and the divider extracted. With no load the pass device carries
only the divider and bleed current, so its transconductance and the output pole fall. The crossover falls with
them, to 0.45 to 0.77 MHz with no load against 1.45 and 2.19 MHz at 0.1 mA at the two crossing corners, and the
margin with it. The split between the output pole and the Miller zero has not been studied further, and no change
to the loop has been tried yet. The row stands in signoff/pending with 40.2 degrees at ss_hot_lv, and the sign-off
configuration has no row for this case.
