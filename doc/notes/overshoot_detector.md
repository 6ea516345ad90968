# Overshoot detector

On a load release the amplifier must lift G by 0.3 to 0.8 V. Its slew is set by its tail, and with the bias now
following the pass current the tail shrinks as G rises. A release from 2 mA to 0 in 1 us peaked at 1.2927 V at
ff_hot (release bench, amplifier and divider extracted), against 1.266 V before the bias change and the 1.26 V
bar.

A comparator in annexrail_pass watches FBO, a divider tap one unit below FB, against VREF. It trips at 1.228 V,
above the 24 mV window and its own 3 sigma, and its output OVER turns on the amplifier's boost in annexrail_bias,
the same path that PREP uses. The amplifier then slews G at some 10 V/us, and the boost fades over about 1 us as
in WAKE. Because the boost changes no target, a detector that fires in steady regulation on some part only speeds
the amplifier up; it can't start a relaxation oscillation.

The comparator runs from a 2 uA mirror (IB_OVER, on with EA_EN). The pair is 60/3 um lvt for an offset sigma of
1.26 mV at tt (over_offset bench, 30 samples, schematic), the loads are 2/20 um so that they add little, and the
tail carries 4 uA, which put the detector's delay near 50 ns.

## Failures on the way

- A 20 uA lift on G, in place of the boost, cut the peak to 1.253 V but drove G to 1.62 V, above the raised
  ceiling, and the rail sagged to 1.177 V half a microsecond later while the amplifier brought G back.
- A rail sink of 0.1 to 0.2 mA fired some 180 ns after the crossing and the rail still peaked at 1.269 V. The
  excess current near the end of the 1 us edge is about 0.25 mA.
- The first comparator (24/2 um pair, 12/3 um loads, 2 uA tail) had an offset sigma of 2.59 mV. Doubling the
  pair's area and lengthening the loads gave 1.65 mV; the 60/3 pair gave 1.26 mV but slowed the detector, and the
  ss_cold peak rose to 1.268 V until the tail went from 2 to 4 uA.
