# Thin stop comparator offset four times the plan's

The first stop comparator had a 6 x 1 um lvt pair and 2 x 1 um mirror loads, and its netlist comment put the
offset sigma near 2 mV, the plan's figure. The thin_offset bench (the comparator and the bias block, FBW swept at
1 mV/us, 30 mismatch samples at tt) read 6.25 mV. At the rail that is 12.5 mV a sigma, so the thin stop could fall
anywhere from 1.14 to 1.22 V at 3 sigma, across the amplifier's own window.

Sizes tried, all at tt with 30 samples (offset sigma at the pin):

| pair (lvt) | loads | second stage | tail | sigma | ff_hot peak, wake, no offsets |
|---|---|---|---|---|---|
| 6 x 1 | 2 x 1 | 2 x 1 | 20 uA | 6.25 mV | 1.225 V |
| 24 x 2 | 6 x 4 | 6 x 4 | 40 uA | 1.93 mV | 1.285 V |
| 48 x 2 | 2 x 1 | 2 x 1 | 40 uA | 3.25 mV | 1.240 V |
| 48 x 2 | 6 x 4 | 1.5 x 1 | 40 uA | 1.37 mV | 1.240 V |
| 48 x 2 | 8 x 3 | 4 x 1.5 | 80 uA | 1.47 mV | 1.236 V |

The pair and the loads both matter. Large devices alone made the stop slow: the second stage, a full copy of the
load, put some 0.2 pF on CO, which has to swing from near ground to the trip point, and the ff_hot peak rose to
1.285 V. The second stage now has the load's W/L at a sixth of its area, and the tail runs 80 uA. IB_WAKE flows only
in PREP and WAKE, so the current costs neither standby nor active supply. The thin_offset row holds the sigma to
1.5 mV; the systematic part is +1.2 to +2.8 mV at the pin (thin_offset at ss_cold, tt and ff_hot).
