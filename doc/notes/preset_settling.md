# Gate preset too slow to settle

The first preset clamp in annexrail_pass pulled its level-shift node to VIN while PRESET was low and let the 0.2 uA
from IB_PRESET bring it down once PREP began. That node carries the gates of the shift device and the clamp follower,
about 0.2 pF, so it needed close to 1 us to settle and the gate was still at VIN at the end of PREP (tt, block deck
with a fixed rail, `/tmp` scratch run).

The replica chain is now biased in standby, and the follower's drain is switched instead (XMCLAMPEN, gated by
PRESET). IB_PRESET is no longer switched with EA_EN. The follower then pulls G from VIN to the ceiling in about 40 ns
at every corner. The chain costs 0.2 uA of standby current.

Later the clamp's enable moved from PRESET to PASS_EN, so the ceiling also holds in ACTIVE (see the note on the
overshoot recovery).
