# Attempt at the 12 mV stretch row

The stretch row vout_1ma_12mv asks for VOUT within 12 mV of 1.2 V at 1 mA, at 3 sigma of 30 mismatch samples.
Before the amplifier was drawn, the dc_1ma bench read 1.1861 V at ss_cold, 1.1868 V at tt and 1.1870 V at ff_hot
(schematic), so the row was missed by about 2 mV at every corner. The CI configuration's run with both the
amplifier and the divider extracted reads 1.1865 V at its worst corner, ss_cold.

After the input pair, the folding sinks XMN1 and XMN2 are the largest offset term, because they carry twice the
pair's current. One attempt enlarged them from 28/3.5 um to 84/7 um (six times the gate area, 1176 um2 for the
two instead of 196 um2) at 15 uA instead of 20 uA, with matching changes to the bias diodes (14/7 um) and weakly
inverted cascodes (96/2 um). The pair and the mirror loads were left as they were.

| corner | vout_1ma_12mv, landed (schematic) | vout_1ma_12mv, attempt (schematic) |
|---|---|---|
| tt | 1.1868 V | 1.1911 V |
| ss_cold | 1.1861 V | 1.1908 V |
| ff_hot | 1.1870 V | 1.1909 V |

The attempt meets the row, and it also met the amplifier swing row. It cost 25 degrees of phase margin at
ss_cold, 2 mA (30.3 degrees against 55.6), and the wake-up peak at tt rose to 1.396 V because the sinks' bias
node, now about 6.5 pF of gate, lags the tail when EN and the boost rise (see the note on the amplifier swing).
Larger devices were therefore kept nowhere, and the drawn amplifier uses the landed sizes. The row stays a
printed stretch row.
