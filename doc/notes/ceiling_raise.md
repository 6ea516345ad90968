# Gate ceiling in ACTIVE

The preset clamp in annexrail_pass stays on with PASS_EN, so that after a wake-up overshoot the amplifier starts
back from the ceiling and not from VIN (see the overshoot recovery note). At the preset level, where the pass
device carries about 5 uA, the ceiling sat within some 50 mV of the gate level that no load needs at ff_hot. The
clamp's subthreshold current then took over from the amplifier: after a release from 2 mA to 0 the rail stayed at
1.2103 V with G at 1.338 V (release bench, ff_hot, amplifier and divider extracted). With the clamp switched off
in a scratch copy the same run settled at 1.1990 V, so the amplifier itself has gain there.

In ACTIVE and DRAIN (PASS_EN high, PRESET low) a level-shift device fifteen times wider (XMSHIFTW) joins XMSHIFT,
and the ceiling rises by about 100 mV. The no-load level at ff_hot is now 1.2024 V. The raise is off in standby,
so IB has nothing to settle when PREP begins.

## Failures on the way

- Three more replica units switched in by an NMOS (a quarter of the replica current, about 45 mV higher) fixed
  the level only while the amplifier ran at its old 10 uA bias. With the light-load bias of 4 uA the rail still
  read 1.2177 V.
- The first switch for the wide shift device was two NMOS devices in series. IB sits near 1.3 V at ff_hot, and
  with its body at VSS the switch hardly conducted (VGS about 0.65 V); IB moved by 8 mV. RP sits near 0.4 V at
  ss_cold, so a PMOS switch would fail there instead. The switch is a transmission gate.
