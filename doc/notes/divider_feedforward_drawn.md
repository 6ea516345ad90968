# Feed-forward capacitor of the drawn divider

The first drawn divider kept the 20 um capacitor across its top leg. The larger units (see the note on the divider
unit size) and the drawn wiring load FB and FBW more than the first string did, so the capacitor's lead shrank. The
div_ratio bench measures it as the stop tap's reading, referred to the rail, at the end of a 3 V/us ramp like the
thin segment's:

| divider | tt | ss_cold | ff_hot |
|---|---|---|---|
| first string, 1.41 x 7 um units, 20 um capacitor, schematic | 32.8 mV | 43.2 mV | 22.9 mV |
| 2.85 x 15 um units, 20 um capacitor, extracted | 11.1 mV | 16.7 mV | 6.0 mV |
| 2.85 x 15 um units, 23 um capacitor, extracted | 33.6 mV | 41.5 mV | 25.8 mV |

The regulator was tuned against the first string. With the drawn divider and the 20 um capacitor, a spec run of the
regulator's configuration with the divider's layout key added read a wake_offset_time of 1.076 us at ss_cold, 20
uA, amplifier offset -7.5 mV and comparator offset -4.5 mV, against 0.941 us for the first string's schematic.

The capacitor is now 23 um on a side (about 1.06 pF), which gives back the first string's lead within 3 mV at every
corner. In the same spec run every binding row with a bench holds, with the worst phase margin at 55.3 degrees (ff_hot, 0.1
mA) against 54.6 degrees before, except wake_offset_time, which still reads 1.121 us in the same case.

That row does not follow the divider smoothly. Its worst figures for sides of 19, 20, 21, 22 and 23 um were 0.87,
1.07, 0.96, 0.92 and 1.10 us on the schematic, and for 20, 22, 23 and 24 um on the extracted layout were 1.08,
1.01, 1.12 and 1.24 us. The thin driver fires several times near its stop during WAKE, and with the comparator at 3
sigma low the stop (about 1.167 V) lies only 3 mV above the 1.164 V that t_wake counts. Whether the rail's last dip
below 1.164 V falls before or after THIN_EN does decides the figure, so the row needs the hand-over to finish
earlier, as the design review's case D2 asks. The divider can't provide that margin.
