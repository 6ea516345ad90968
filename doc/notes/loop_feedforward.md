# Light-load phase margin at ff_hot

The first full sign-off run read a phase margin of 35.9 degrees at ff_hot and 0.1 mA (loop bench, schematic), with
the zero resistor on Cc alone. The amplifier's input capacitance on the 56 kohm FB tap added a pole inside the loop
bandwidth. It is about 0.36 pF in regulation (8 MHz), and several picofarads while the amplifier starts.

A cap_mim_m3_1 of 20 um by 20 um (about 0.8 pF) now sits across the divider's top leg, from VOUT to FB. It cancels
the input pole and puts a zero-pole pair near the crossover. Sides of 14, 18 and 22 um were run at the three corners
and both loads. 14 um left 45.0 degrees at ff_hot and 0.1 mA, and 22 um pushed the 2 mA crossover to 11 MHz at
ss_cold, leaving 47.9 degrees. With 20 um the worst case is 49.9 degrees (ss_cold, 2 mA).
