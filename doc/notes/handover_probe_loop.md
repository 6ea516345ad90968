# Singular matrix in the hand-over probe

The wake decks count how often the thin driver fires (thin_firings). The driver's enable (xdut.xwake.on) is squared
with hysteresis at 30 and 70 % of VDD into THINH, and a counter gains 1 V for each rise of THINH. In the first
version THINH was a behavioural voltage source whose value inside the band was v(thinlag), while THINLAG hung off
THINH through 1 kohm and 10 fF. In the operating point the capacitor is open, so the source and THINLAG's node gave
the same equation and the matrix was singular. Every run of wake and wake_offsets printed "singular matrix: check
node thinlag" six times, and its operating point failed both gmin stepping methods before source stepping found it.
signoff passed these runs.

THINH is now a node on 10 fF with 1 Tohm to ground. A behavioural current source charges it toward 1 V through
1 mS (10 ps) while the enable is above 70 % of VDD, discharges it the same way below 30 %, and leaves it alone inside
the band. The capacitor returns to ground through a 0 V source, and the counter integrates the positive part of that
current, scaled so that a full rise of THINH adds exactly 1 V. The capacitor carries no current in the operating
point, so the counter starts at zero. As before, the count needs time steps well under an edge, which the
comparator gives in the wake decks.

The known-answer case for the hand-over figures still reads 3 firings (4 with the glitch raised to a full pulse) and
a hand-over of 200 ns. It now also starts the enable inside the band and high, where the old probe met the same
singular matrix. With the new probe and the operating point fix of the wake probe (see "Wake probe and gmin
stepping"), no wake log holds "singular matrix". The figures of `signoff sim` of the wake bench at tt, ss_cold and
ff_hot, before and after both changes:

| Corner, load | handover_ns | thin_firings | t_wake_us | vout_peak | light_high | light_low |
|---|---|---|---|---|---|---|
| tt, 0 | 249.53, 249.09 | 4, 4 | 0.63668, 0.63711 | 1.2140, 1.2140 | 1.2049, 1.2049 | 1.1999, 1.1999 |
| tt, 20 uA | 291.65, 291.47 | 5, 5 | 0.59499, 0.59518 | 1.2163, 1.2163 | 1.2043, 1.2043 | 1.1990, 1.1990 |
| ss_cold, 0 | 146.80, 147.97 | 4, 4 | 0.73815, 0.73693 | 1.2035, 1.2035 | 1.2035, 1.2035 | 1.1993, 1.1993 |
| ss_cold, 20 uA | 190.32, 190.83 | 4, 4 | 0.69394, 0.69343 | 1.2072, 1.2072 | 1.2017, 1.2017 | 1.1989, 1.1989 |
| ff_hot, 0 | 385.01, 385.03 | 2, 2.0004 | 0.51108, 0.51105 | 1.2198, 1.2198 | 1.2100, 1.2100 | 1.1991, 1.1991 |
| ff_hot, 20 uA | 410.12, 409.99 | 2, 2 | 0.48864, 0.48872 | 1.2174, 1.2174 | 1.2054, 1.2053 | 1.2004, 1.2004 |

The rail before SLEEP (vstart) moved by at most 0.2 mV, because the operating point is now found by dynamic gmin
stepping instead of source stepping. The wake_offsets figures at tt are in "Wake probe and gmin stepping".
