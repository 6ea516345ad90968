# Overshoot detector

On a load release the amplifier must lift G by 0.3 to 0.8 V. Its slew is set by its tail, and with the bias now
following the pass current the tail shrinks as G rises. A release from 2 mA to 0 in 1 us peaked at 1.2927 V at
ff_hot (release bench, amplifier and divider extracted), against 1.266 V before the bias change and the 1.26 V
bar.

A comparator in annexrail_pass watches FBO, a new divider tap one unit below FB, against VREF. It trips at 1.228 V,
above the 24 mV window, and its output OVER turns on the amplifier's boost in annexrail_bias, the same path that
PREP uses. The amplifier then slews G at some 10 V/us, and the boost fades over about 3 us. The pair is 60/3 um lvt
on two fingers; the loads are 8/8 um, low enough in VGS that the first stage's output stays 0.32 V or more above
the second stage's trip in steady regulation at the sign-off corners and at ff, 1.62 V, 85 C; the second stage is a
0.5/1 um NMOS against 1.6 uA. Its offset reads 1.26 mV sigma at tt (over_offset, 30 samples, in the sign-off run
with this detector) and -0.57 to -0.74 mV without mismatch at tt, ss_cold, ff_hot and ff_hot_lv. The tail carries
4.3 uA at tt, and the detector answers a release 48 to 74 ns after FBO crosses its trip (copies of the release
decks at the three corners). With the bias mirror and the second stage it draws about 7.5 uA at tt, on with EA_EN.
The note "Overshoot detector half on at ff, 1.62 V, 85 C" gives the fault that set these sizes.

A boost changes no target, so a detector that fires in steady regulation only speeds the amplifier up, as far as
DC goes. The step of bias when it fires does kick the rail down by 15 to 25 mV, though, and on a part whose
detector trips below its regulated level the kick releases the detector and the rail cycles just under the trip.
The release_offsets bench shows it at ff_hot with no load, the amplifier at +7.5 mV and the detector at -4.5 mV,
3 sigma of their rows' bars: over the last 2 us the rail sits at 1.215 to 1.217 V, against a trip near 1.218 V,
and the supply draws 185.6 uA less the load (idle_after_offsets, in signoff/pending). The plan's rule for the
trip (above 1.224 V plus the detector's own 3 sigma) would need an offset sigma near 0.6 mV at the pair, or a tap
between units, and neither was reached here.

## Failures on the way

- A 20 uA lift on G, in place of the boost, cut the peak to 1.253 V but drove G to 1.62 V, above the raised
  ceiling, and the rail sagged to 1.177 V half a microsecond later while the amplifier brought G back.
- A rail sink of 0.1 to 0.2 mA fired some 180 ns after the crossing and the rail still peaked at 1.269 V. The
  excess current near the end of the 1 us edge is about 0.25 mA.
- The first comparator (24/2 um pair, 12/3 um loads, 2 uA tail) had an offset sigma of 2.59 mV, and the larger
  second stage made it answer some 350 ns late. Smaller second-stage devices, the 60/3 pair and 2/20 loads gave
  1.26 mV; the larger pair slowed it until the tail went from 2 to 4 uA. An 8 uA tail answered faster but read
  1.78 mV.
- A pair with its FBO side 5 % wider lifted the trip by about 4 mV at the rail, so that the detector's low
  3 sigma stays above 1.224 V at tt. The later trip raised the standby-entry peak at tt to 1.2629 V, over the
  1.26 V bar, so the pair is equal again.
- A detector on the rail's slope (the rise fed through 2 to 4 pF into a diode and compared as a current) fired
  on every release and never on a steady level, and gave 1.23 to 1.25 V at the three corners. With mismatch a
  third of the 30 samples at tt read 1.26 to 1.28 V, and in some the detector fired again on the rail's own
  recovery after the boost's kick, so the rail rang after the release.
