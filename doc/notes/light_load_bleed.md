# Light load in ACTIVE, and the active bleed

At ff_hot with no load, the rail climbed from 1.205 V to 1.228 V after READY and was still at 1.222 V 5 us
later (wake bench, schematic). The preset clamp keeps the gate no higher than the level at which the pass device
carries about 24 times IB_PRESET. At ff_hot that is more than the divider draws, so with nothing else on the
rail the amplifier could not lift the gate far enough and FB sat some 11 mV above VREF.

annexrail_pass now has an active bleed of about 9 uA: a 1/16 um NMOS from VOUT enabled by PASS_EN, in series with
a 1/0.15 um PMOS whose gate is the amplifier's boost gate (BOOST, now a port of annexrail_bias). The bleed is off
in PREP and WAKE, so the thick device does not have to take it over during the hand-over, and it comes on over
the boost's release of about 1 us instead of in one step. The rows light_load_high and light_load_low read VOUT
from 0.5 to 5 us after READY at 0 and 20 uA.

## Failures on the way

A bleed switched by PRESET stepped on at the end of WAKE. At ss_cold with 20 uA the loop is slow, and the 9 uA
step pulled the rail some 20 mV down, back under 1.164 V, so wake_offsets read its wake-up time at the second
crossing: 1.34 us with the amplifier at -7.5 mV and the comparator at +4.5 mV.

Moving the PMOS gate to BOOST first used a 1/2 um PMOS with its body on VIN. With the source at VOUT the body
effect left it only 0.6 V of gate drive over a raised threshold, and the bleed drew about 0.3 uA instead of 9.
The runs of that version showed light_high at 1.2254 V, 1.4 mV over the bar, and were mistaken for the bleed's
effect until an operating-point check of the pass block alone read the current. At L=0.15 the same PMOS passes
8.8 uA at tt (7.8 uA ss, 9.8 uA ff, at 27 C and 1.8 V) with BOOST low and under 6 nA with BOOST at 1 V.

## Figures

From the CI configuration's run (`signoff run signoff/annexrail.toml`, amplifier and divider extracted, the
hand-over assist of annexrail_wake in place):

| corner | light_high at 0 / 20 uA | light_low at 0 / 20 uA |
|---|---|---|
| tt | 1.2174 / 1.2116 V | 1.1982 / 1.1965 V |
| ss_cold | 1.2086 / 1.2094 V | 1.1956 / 1.1982 V |
| ff_hot | 1.2195 / 1.2177 V | 1.2094 / 1.2002 V |

The bleed raises the active quiescent current to 74.7 uA at tt.
