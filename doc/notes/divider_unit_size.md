# Divider units sized for the kit's mismatch

The first divider string used units of 1.41 um by 7 um (about 10 um² each), sized from a mismatch coefficient of
2.06 %·um for res_high_po. The kit's models give the body 3.5 to 3.9 % for a unit of 1 um², and add a mismatch on
the contact heads. In the div_ratio bench at tt with 30 mismatch samples on the schematic, the ratio's sigma was
0.00053, so mean plus 3 sigma reached 0.50198. That is outside the band of 0.49875 to 0.50125 that the divider's
3 mV share of the output error allows (about 3.8 mV at VOUT).

The units are now 2.85 um by 15 um, about 1.8 kohm each and 1,900 um² a leg, so the string stays near 160 kohm.
The ratio's sigma fell to 0.00023 (1.6 mV at VOUT for 3 sigma) on the extracted layout. In the sign-off run of the
divider's own configuration the row holds at every corner, with its worst mean plus 3 sigma at 0.50095 (ff_hot).
The price is area: the drawn cell is about 8,450 um² with its foot switch and feed-forward capacitor.
