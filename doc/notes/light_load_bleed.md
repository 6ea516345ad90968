# Light load in ACTIVE, and the active bleed

At ff_hot with no load, the rail climbed from 1.205 V to 1.228 V after READY and was still at 1.222 V 5 us
later (wake bench, schematic). The preset clamp keeps the gate no higher than the level at which the pass device
carries about 24 times IB_PRESET. At ff_hot that is more than the divider draws, so with nothing else on the
rail the amplifier could not lift the gate far enough and FB sat some 11 mV above VREF.

annexrail_pass now has an active bleed, a 1/16 um NMOS from VOUT enabled by PASS_EN, in series with a PMOS that
PRESET turns off. It draws about 9 uA in ACTIVE only, so the thick device does not have to take it over inside
WAKE. The rows light_load_high and light_load_low read VOUT from 0.5 to 5 us after READY at 0 and 20 uA.

| corner | light_high at 0 / 20 uA | light_low at 0 / 20 uA |
|---|---|---|
| tt | 1.2128 / 1.2134 V | 1.2019 / 1.1987 V |
| ss_cold | 1.2115 / 1.2065 V | 1.1985 / 1.1990 V |
| ff_hot | 1.2221 / 1.2214 V | 1.2071 / 1.1980 V |

These are from the wake bench on the schematic, with the boost release of the bias block's MOS sink. The
highest point at ff_hot comes 0.9 us after READY, while the boost is released, and the rail then settles at
1.211 V. A second bleed unit (about 17 uA in all) moved the peak by only 1 mV, so the single unit was kept.
