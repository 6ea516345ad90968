# Boost release without res_xhigh_po

The amplifier boost in annexrail_bias was released by a 0.5 Mohm res_xhigh_po discharging 1 pF. In ngspice
that model loses its temperature coefficient, is slow, and can settle into a false operating point of hundreds of
volts. The resistor is replaced by XMBOOSTREL, a 0.5/3 um NMOS mirrored from IBIAS that sinks about 0.7 uA. The
follower still charges BOOST at once when PRESET rises, and the sink ramps it down over about 1 us after PRESET
falls. It draws nothing in standby or ACTIVE because BOOST then sits at ground.

With the sink, the wake bench's peak at ff_hot and no load went from 1.2237 to 1.2221 V, and the rows of the
wake bench held at the three corners (schematic).
