# Light load in ACTIVE, and the active bleed

At ff_hot with no load, the rail climbed from 1.205 V to 1.228 V after READY and was still at 1.222 V 5 us
later (wake bench, schematic). The preset clamp keeps the gate no higher than the level at which the pass device
carries about 24 times IB_PRESET. At ff_hot that is more than the divider draws, so with nothing else on the
rail the amplifier could not lift the gate far enough and FB sat some 11 mV above VREF.

annexrail_pass now has an active bleed, a 1/16 um NMOS from VOUT enabled by PASS_EN, in series with a PMOS whose
gate is the amplifier's boost gate (BOOST, now a port of annexrail_bias). It draws about 9 uA in ACTIVE only, so
the thick device does not have to take it over inside WAKE. The rows light_load_high and light_load_low read VOUT
from 0.5 to 5 us after READY at 0 and 20 uA.

## Attempts

| attempt | bleed | light_high at ff_hot, 0 uA | other effect |
|---|---|---|---|
| 1 | 9 uA, switched by PRESET | 1.2221 V | wake_offset_time 1.34 us at ss_cold, 20 uA, amplifier -7.5 mV, comparator +4.5 mV |
| 2 | 17 uA, switched by PRESET | 1.2212 V | not run with offsets, the step is twice that of attempt 1 |
| 3 | 9 uA, PMOS on the boost gate (L of 0.5, 1 and 2 um) | 1.2252 to 1.2254 V | wake_offset_time met |
| 4 | 17 uA, PMOS on the boost gate | 1.2254 V | as 3 |

In attempt 1 the bleed stepped on when PRESET fell. At the slow corner with 20 uA the loop is slow, and the 9 uA
step pulled the rail some 20 mV down, back under 1.164 V, so the wake-up time was read at the second crossing.
With the PMOS on BOOST the bleed comes on as the boost is released, and that case reads 0.61 us again.

The kept design is attempt 3 with L=2. Its highest point at ff_hot comes about 0.9 us after READY, while the
boost is released and before the bleed is fully on, and the rail then settles at 1.211 V. The row light_load_high
is open at 1.2254 V, 1.4 mV over its bar. The other corners and loads meet both rows (wake bench, schematic):

| corner | light_high at 0 / 20 uA | light_low at 0 / 20 uA |
|---|---|---|
| tt | 1.2176 / 1.2122 V | 1.2077 / 1.1995 V |
| ss_cold | 1.2150 / 1.2074 V | 1.2006 / 1.1989 V |
| ff_hot | 1.2254 / 1.2219 V | 1.2173 / 1.2000 V |
