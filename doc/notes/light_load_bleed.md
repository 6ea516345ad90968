# Light load in ACTIVE, and the active bleed

At ff_hot with no load, the rail climbed from 1.205 V to 1.228 V after READY and was still at 1.222 V 5 us
later (wake bench, schematic). The preset clamp keeps the gate no higher than the level at which the pass device
carries about 24 times IB_PRESET. At ff_hot that is more than the divider draws, so with nothing else on the
rail the amplifier could not lift the gate far enough and FB sat some 11 mV above VREF.

annexrail_pass now has an active bleed of about 9 uA, a 1/16 um NMOS from VOUT enabled by PASS_EN. It is on from
PREP to the end of DRAIN. The rows light_load_high and light_load_low read VOUT from 0.5 to 5 us after READY at
0 and 20 uA.

## Failures on the way

A bleed switched on by PRESET's fall stepped on at the end of WAKE. At ss_cold with 20 uA the loop is slow, and
the 9 uA step pulled the rail some 20 mV down, back under 1.164 V, so wake_offsets read its wake-up time at the
second crossing: 1.34 us with the amplifier at -7.5 mV and the comparator at +4.5 mV.

A bleed that followed the boost gate's release came on smoothly, but only some 1.5 us after READY. Until then
the gate sat on the ceiling and the rail rose, to 1.2244 V inside the window at ff_hot and to 1.2264 V at the
crossing corner ff with res and cap high (85 C, 1.98 V). Its first version also used a 1/2 um PMOS with its body
on VIN, whose body effect held the bleed near 0.3 uA. The runs of that version were mistaken for the bleed's
effect until an operating-point check of the pass block alone read the current.

With the bleed on from PREP, the thick device takes it over during the hand-over, which the hand-over assist of
annexrail_wake makes short, and there is no step at the end of WAKE.

## Figures

The figures are in the README's results table, from the CI configuration's run with the amplifier and the
divider extracted. The bleed raises the active quiescent current by about 9 uA.
