# Overshoot detector half on at ff, 1.62 V, 85 C

## Fault

At ff, VIN 1.62 V, 85 C (the crossing corner ff_hot_lv), with the bias generator's 10 Mohm and 1 pF returned to
VIN, the overshoot detector did not stay off in steady regulation. OVER toggled, the amplifier's boost came and
went, and the rail ran a relaxation cycle at a constant load. Runs of the crossings configuration (`signoff sim
signoff/annexrail_crossings.toml`, amplifier and divider extracted, the old detector):

| Row at ff_hot_lv | Figure | Limit |
|---|---|---|
| psrr_10k | 18.9 dB | at least 40 dB |
| steady_low at 2 mA | 1.1625 V | 1.176 to 1.224 V |
| steady_idle at 2 mA | 156.1 uA | at most 110 uA |
| steady_mismatch_idle, 1 mA | 205.1 uA, 13 of 30 samples over | at most 110 uA |
| phase_margin_light, no load | 34.0 deg | at least 45 deg |
| phase_margin at 2 mA | -255.9 deg (no crossing that the bench can read) | at least 45 deg |

With the generator's impedance returned to ground the same loop read 68.4 deg at 0.1 mA and 102.7 deg at 2 mA,
and psrr 44.5 dB, which is why the corner had passed wherever it had been run.

## Cause

In steady regulation FBO sits 14 mV below VREF, so the first stage's output OCO sits high, but it can rise only
to about OTAIL - 70 mV, and OTAIL is VREF plus the lvt pair's |VGS|, lowest with fast PMOS at 85 C (1.017 V). The
mirror loads were 2/20 um, whose VGS at 2 uA put OMIR at 0.883 V, and the second stage, a 0.5/5 um NMOS against
2 uA, is weaker still at its narrow width. OCO at 0.954 V at most left it barely able to sink the 2 uA, so
OCO2 stayed in the next gate's threshold region (0.72 V at its lowest over the last 20 us at 1 mA) and OVER
toggled. The trip moved with the corner: a detector offset of -13.9 mV at ff_hot_lv (over_offset bench at
that corner, no mismatch), -3.2 mV at ff_hot, against -0.4 and -0.6 mV at ss_cold and tt. The first stage's
swing above the second stage's trip was the fault, not the pair's offset.

## Fix

- Loads of 8/8 um, W/L of 1, put the mirror at 0.63 to 0.68 V, so that OCO stays 0.32 V or more above it at the
  sign-off corners and at ff_hot_lv. L of 8 keeps their share of the offset small.
- The second stage is 0.5/1 um, half the load's W/L against 1.6 uA, so that it trips close to where the pair
  balances. The trip offset is -0.57 to -0.74 mV at tt, ss_cold, ff_hot and ff_hot_lv alike.
- More swing slows the first stage at the small overdrive of a release: it answered in 71 to 82 ns with the 4 um
  tail, against 27 ns for the old detector at ff_hot, and release_offsets at ff_hot (amplifier -7.5 mV, detector
  +4.5 mV) rose from 1.246 to 1.262 V. The tail went from 2.6 to 4.3 uA at tt (from 4 to 8 um wide) and the pair
  to two fingers on a shared drain, which halves the junction on OCO. The detector answers in 48 to 74 ns, and
  that case reads 1.2550 V in the sign-off run, 1.2553 V at tt and 1.2553 V at ss_cold, where the row had read
  1.2606 and 1.2600 V.

## Attempts on the way

Each was run with the trial netlist in copies of the sign-off's own decks (release and release_offsets at tt,
ss_cold and ff_hot; over_offset at those corners, at ff_hot_lv and over the 30 samples at tt). The trials with
6/6, 8/4, 6/12 and 16/8 loads carried no junction areas on the changed devices, which makes them slightly fast.

| Loads | Second stage | Tail width | over_offset sigma (tt) | release_offsets, -7.5 / +4.5 mV, tt | ss_cold |
|---|---|---|---|---|---|
| 2/20 (before) | 0.5/5 | 4 um | 1.20 mV | 1.2606 V | 1.2600 V |
| 6/6 | 1/1 | 4 um | 1.38 mV | 1.2616 V | 1.2592 V |
| 8/4 | 1/0.5 | 4 um | 1.49 mV | 1.2599 V | 1.2582 V |
| 6/12 | 1/2 | 4 um | 1.24 mV | 1.2639 V | 1.2608 V |
| 16/8 | 2/1 | 4 um | 1.25 mV | 1.2651 V | 1.2615 V |
| 8/8 | 0.5/0.5 | 4 um | 1.30 mV | 1.2608 V | 1.2587 V |
| 8/8 | 0.5/1 | 8 um, one finger | not run | 1.2577 V | 1.2569 V |
| 8/8 | 0.5/1 | 8 um, two fingers | 1.26 mV | 1.2553 V | 1.2553 V |
| 8/8 | 0.5/1.5 | 12 um, two fingers | not run | 1.2533 V | 1.2539 V |

Wider loads sped the mirror but added to the offset; longer loads and a larger second stage slowed the first
stage. The 12 um tail gained 2 mV more, for more current, and was left. The tail's current is 2.6 uA at tt
from 4 um and 4.3 uA from 8 um (operating point of the iq bench).

## What covers it

The crossings configuration in CI runs ff_hot_lv with the generator's impedance returned to VIN at every
crossing corner, and the rows psrr_10k, steady_low, steady_high and steady_idle (dc_steady bench: 40 us at a
constant 1 and 2 mA from a supply ramp, the last 20 us judged), with steady_mismatch_low, _high and _idle over 30
samples at ff_hot_lv. The main configuration runs steady_low, steady_high and steady_idle at its three corners
with the impedance returned to ground.
