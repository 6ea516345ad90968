# Boost release without res_xhigh_po

The amplifier boost in annexrail_bias was released by a 0.5 Mohm res_xhigh_po discharging 1 pF. In ngspice
that model loses its temperature coefficient, is slow, and can settle into a false operating point of hundreds of
volts. The resistor is replaced by XMBOOSTREL, a 0.5/3 um NMOS mirrored from IBIAS that sinks about 0.7 uA. The
follower still charges BOOST at once when PRESET rises, and the sink ramps it down over about 1 us after PRESET
falls. It draws nothing in standby or ACTIVE because BOOST then sits at ground.

With the sink, the wake bench's peak at ff_hot and no load went from 1.2237 to 1.2221 V, and the rows of the
wake bench held at the three corners (schematic).

The release time below is from PRESET's fall to BOOST passing 0.5 V, read from the wake deck at no load with two
added measures.

| corner | BOOST while PRESET is high | release time |
|---|---|---|
| tt | 1.04 V | 0.90 us |
| ss_cold | 0.81 V | 0.68 us |
| ff_hot | 1.28 V | 1.00 us |
