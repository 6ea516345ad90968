# Standby current and the clamp's trim loop

In standby the rail is held by a native NMOS source follower (20 units of nfet_03v3_nvt, 5/0.9 um) whose gate VG
is set by a stack, as before. What is new is a slow loop that trims the stack. A small amplifier compares VOUT
with a reference level NREF and adds a current of at most about 32 nA into the stack, which raises VG. The stack
alone puts VG below the no-load level at every corner, so the trim only ever adds. The follower still catches the
rail on its own at standby entry, and the loop only moves the level afterwards, over tens of microseconds.

While PASS_EN is high the trim is held at its largest value, so on entry the follower is ready for the full 20 uA
of load. The amplifier's output cannot go lower than this hold level or higher than the level at which the trim
carries under a nanoampere, so it never winds up far from where it works.

## Blocks of annexrail_clamp

| part | devices | current at tt | what it does |
|---|---|---|---|
| bias | XMPIB, XMPCAS | 19 nA (IB_CLAMP) | PMOS mirror gate BP, and IB one diode drop lower as the amplifier's lowest output level |
| reference | XMPREF, 12 units of 0.5/10 um | 48 nA | NREF, 0.88 to 0.92 V over the corners |
| stack | XMPSTK, XMPST1/2, XMR, 12 units of 0.5/10 um | 11 nA | VG with no trim, through a narrow native replica (0.42/0.9 um) |
| trim | XMLIM, XMTRIM | 0 to about 32 nA | PMOS whose gate VC is the amplifier's output, limited by XMLIM |
| trim amplifier | XMINP/XMINN pair, mirror from OTOP, tail, 3 MIM units of 24 um (about 3.7 pF) to VIN | 23 nA | integrates VOUT - NREF onto VC |
| start level | XMOTOP2, XMGT, XMGTS, XMTOP | 12 nA | pulls VC from VIN toward OTOP after power-up |
| hold | XMHCAS, XMHOLD | 0 | with PASS_EN high, pulls VC to its lowest level (largest trim) |
| bleed | XMBLEED1/2 on NREF | 0.26 uA | the follower's smallest current |
| leakage bleed | XMLEAK, XMLEAKD, XMLEAKO | 10 nA at tt, about 0.8 uA at ff_hot | twice the thin segment's off-state leakage |

The top of the amplifier's mirror hangs from OTOP, a diode carrying the amplifier's tail current. XMTRIM has a
sixteenth of its W/L, so with VC at OTOP the trim carries about 0.7 nA, and no travel of VC is wasted before the
trim begins. The lowest output is set by the PMOS cascodes XMCAS and XMHCAS on IB. The loop capacitor sits between
VC and VIN. At power-up VC therefore starts at VIN, and the amplifier's tail current alone would need some 300 us
to bring it down to OTOP, so XMTOP helps from its own gate level.

The thin segment's 80 um of pfet_01v8 leaks about 0.34 uA into the rail at ff_hot (retention deck with each block's
supply and output fed through its own 0 V source, schematic). A fixed bleed above that would cost 0.4 uA or more
at 27 C. The leakage bleed instead copies an off sixteenth of the thin device and mirrors it 32 times, so it sinks
about twice the thin leakage at every temperature and almost nothing at 27 C. The pass device leaks under 1 nA at
ff_hot. The fixed bleed of 0.26 uA sets the follower's pole near 5 kHz at tt, which bounds the loop's crossover.

## Loop

The loop was opened at the amplifier's VOUT input in an AC run of the retention deck (a series 0 V source with the
AC drive, design run outside CI, amplifier and divider extracted, rest schematic):

| corner | load | crossover | phase margin | gain at 10 Hz |
|---|---|---|---|---|
| tt | 0 | 5.4 kHz | 54 deg | 22.5 dB |
| tt | 20 uA | 7.4 kHz | 86 deg | 36.7 dB |
| ss_cold | 0 | 4.2 kHz | 63 deg | 19.1 dB |
| ff_hot | 0 | 7.0 kHz | 81 deg | 22.0 dB |

No CI row judges this loop yet. A row would need a deck that opens the loop, which the clamp's single VOUT pin
does not allow from outside.

From a supply ramp the rail settles within 1 mV by about 250 us at every corner, and the slowest case is ss_cold at
20 uA. The retention bench therefore reads its level from 348 to 350 us and its drift from 338 to 340 us, where it
read at 150 us before.

## Standby current

The parts were measured in a copy of the retention deck at tt with no load, each block's VIN and VOUT fed through
its own 0 V source and device currents saved, averaged over the last 10 us (amplifier and divider extracted, rest
schematic).

| part | before | with the trim loop |
|---|---|---|
| clamp bleed | 2.145 uA | 0.258 uA, and 0.010 uA of leakage bleed |
| clamp bias, reference and stack | 0.799 uA | 0.078 uA |
| trim amplifier, trim and start level | | 0.043 uA |
| amplifier keep-alive (annexrail_ea through its mirrors) | 1.278 uA | 1.278 uA |
| preset replica (annexrail_pass, XMREP) | 0.192 uA | 0.192 uA |
| rest of annexrail_pass | 0.091 uA | 0.091 uA |
| annexrail_wake | 0.002 uA | 0.002 uA |
| total, as the retention bench reads it | 4.508 uA | 1.952 uA |

The clamp's mirror from the bias block went from 0.5 uA to 19 nA (XMCLAMP1 to XMCLAMP9, a 0.5/90 composite on
IBIAS).

## Attempts

Every figure below comes from `signoff sim` at tt, ss_cold and ff_hot with 0 and 20 uA, unless a corner is named.
The amplifier and divider are extracted in every run and the other blocks are schematics. Attempt 1 was run on the
retention bench with and without mismatch (30 samples) and on the standby_entry and wake benches. Attempts 2 and
3 change only bias that the wake needs, so the clamp's level does not move, and they were run as their sections
say.

### Attempt 1: trim loop, leakage bleed, smaller clamp bias

| row | limit | worst | where |
|---|---|---|---|
| standby_current (stretch) | at most 1 uA | 1.969 uA (1.952 uA with no load) | tt, 20 uA |
| retention | 0.8 to 1.0 V | 0.881 to 0.924 V | ff_hot 20 uA, ss_cold 0 |
| retention drift over the last 10 us | | at most 0.13 mV | ss_cold, 0, one sample |
| retention_mismatch, 3 sigma | 0.8 to 1.0 V | 0.857 to 0.941 V (sigma 6.6 to 7.2 mV) | ff_hot 20 uA, ss_cold 0 |
| wake_time | at most 1 us | 0.618 us | ss_cold, 0 |
| wake_overshoot | at most 1.26 V | 1.2250 V | ff_hot, 0 |
| handover | at least 100 ns | 272 ns | ss_cold, 0 |
| light_load_high | 1.176 to 1.224 V | 1.2198 V | ff_hot, 20 uA |
| light_load_low | 1.176 to 1.224 V | 1.1981 V | ss_cold, 0 |
| entry_low | at least 0.8 V | 0.899 V | ff_hot, 20 uA |
| entry_high | at most 1.26 V | 1.2586 V | ff_hot, 0 |

Every row holds. The entry peak is the release overshoot of the regulator before PASS_EN falls and did not move.
With 20 uA the follower catches the falling rail at 0.90 to 0.95 V and the rail is inside the window 3.8 to 4.3 us
after SLEEP rises. With no load the rail is left near 1.25 V by the release and falls through the 0.26 uA bleed
alone, about 1.1 mV/us at tt, while the held trim keeps the follower off above 1.1 V. The function, quiescent
current and loop benches at tt read 0.87 mV, 72.2 uA (2.5 uA less than before) and 64.4 deg at 0.1 mA. The wake
bench was also run with SLEEP falling 3 ns before a clock edge, the synchronizer's fast phase, at ff_hot. It reads
1.2250 and 1.2198 V of peak at 0 and 20 uA. This design is the one in the netlists.

### Attempt 2: keep-alive and preset replica from EA_EN

The amplifier's keep-alive (XMEAKEEP) and the preset replica's mirror (XMPRESET) were each put behind an NMOS
switch on EA_EN, so they start with PREP. This needs no new signal. The retention bench at tt reads 0.389 uA with
no load and 0.408 uA with 20 uA, so the stretch row would be met. The wake bench holds at tt and ss_cold (t_wake
0.57 to 0.66 us, peak at most 1.214 V) but peaks at 1.305 V at ff_hot with 0 and 20 uA, above the 1.26 V limit.

The two switches were then tried one at a time at ff_hot. With only the keep-alive switched the peak is 1.353 V.
With only the replica switched every wake row holds at ff_hot (peak 1.2263 V, handover 326 ns), so the replica's
0.28 uA could start at PREP. That change alone leaves 1.67 uA and was not run at the other corners. It is not in
the netlists, because a replica started at PREP shortens the hand-over (ss_cold, 0 uA, 272 ns in attempt 1 and
225 ns in attempt 2), and handover_offsets holds by only 25 ns today.

### Attempt 3: amplifier bias and replica from SLEEP's fall

The keep-alive was removed, and the amplifier's full 10 uA mirror and the replica's mirror were switched on by the
inverse of SLEEP as well as by EA_EN, so they start when SLEEP falls, ahead of PREP by the synchronizer's delay.
This needs SLEEP as a new input of annexrail and of annexrail_bias. It was run in a copy of the project with that
port added to the wake, standby_entry and retention decks, and is not in the netlists.

| row | worst | where |
|---|---|---|
| standby_current (stretch) | 0.408 uA (0.389 uA with no load) | tt, 20 uA |
| wake_time | 0.621 us | ss_cold, 0 |
| wake_overshoot | 1.2265 V | ff_hot, 0 |
| handover | 269 ns | ss_cold, 0 |
| light_load_high and light_load_low | 1.1974 to 1.2203 V | ff_hot, 20 uA |
| entry_low and entry_high | 0.899 to 1.2590 V | ff_hot |

The bench lets SLEEP fall 3 ns after a clock edge, which gives the amplifier about 200 ns of bias before EA_EN.
When SLEEP falls 3 ns before a clock edge the lead is about 100 ns, and the ff_hot peak is 1.2644 V at 0 and
1.2650 V at 20 uA, above the limit (tt holds at 1.2157 V). The attempt therefore fails at one phase of SLEEP.

## Why the 1 uA row is still missed

With the trim loop the clamp draws 0.39 uA, and everything else in standby is bias kept for the wake. The
amplifier's keep-alive costs 1.28 uA because annexrail_ea multiplies its 0.2 uA about 6.4 times in its mirrors, and
the amplifier cannot start from zero at EA_EN. Its tail node falls by some 0.5 V and kicks FB through the input
pair's gate capacitance, and its sink bias needs a few hundred nanoseconds to charge, so FB lags the rail and the
thin comparator overshoots (attempt 2, 1.35 V at ff_hot). Starting the bias at SLEEP's fall (attempt 3) fixes this
when the lead is 200 ns but not when it is 100 ns. A guaranteed lead would need the sequencer to hold off PREP by
a cycle after a request, which changes its outputs' timing and the wake time, or an amplifier whose bias nodes
start without a kick, which means redrawing annexrail_ea. Each of these, with the replica started at PREP, would
bring the standby current near 0.4 uA.

## Failures on the way

The first stack put a full native unit as the replica with 1 nA through it. A diode-connected native device at
that current sits at a VGS near zero, where it is in triode, while the follower sees 0.9 V across it. VG came out
54 mV above the no-load need at tt, so the loop, which can only add, had nothing to do and VOUT sat above NREF. The
replica is now a 0.42/0.9 um native device and the stack's composite carries a fifth of the reference current.

With the loop capacitor on VIN, VC started at VIN after power-up and the amplifier's 5 to 10 nA took some 300 us to
bring it to the level where the trim begins. Splitting the capacitor to VSS fixed tt but left a dead zone at
ss_cold, because the split does not track the PMOS threshold. XMTOP, fed from its own gate level, pulls VC down
toward OTOP, and with it the rail settles within 1 mV by about 250 us. Its gate node first used 16/4 um devices,
whose gate capacitance on a 12 nA branch held GT high for some 30 us, so that branch now uses 1 um lengths.

The loop gain read 6 dB at 10 Hz at tt with no load. The amplifier's output stood 42 mV under OTOP, where the
mirror's output device is in triode, because the trim at rest was within a factor of three of the no-load trim.
OTOP's diode was made sixteen times wider than XMTRIM at a shorter length, which moves the no-load point about 90 mV
under OTOP, and the gain at 10 Hz rose to 19 to 37 dB.

The first 30-sample run read a retention sigma of 16 to 17 mV. NREF itself varied by 15.9 mV, through the mismatch
of the small PMOS mirror devices that feed the reference composite. The mirror devices are now 16 um long, and the
sigma is 6.6 to 7.2 mV.

## Runs outside CI

The retention bench was run at the six crossing corners of the crossings configuration, 0 and 20 uA, no mismatch.
The level reads 0.878 V (ff_hot_lv, 20 uA) to 0.928 V (ss_cold_hv, 0), and the drift over the last 10 us is under
0.07 mV everywhere.

The standby_entry deck was run to 400 us at tt with no load. The rail enters the window 219 us after SLEEP rises,
where it took about 30 us with the 2 uA bleed. Because the trim has come down by then, the follower catches the
rail only at 0.873 V, and the loop brings it back to the retention level afterwards.

## Trim limit after the light-load work

With the regulator's release and detector changes merged, the model bench's entry run at ss_cold with 20 uA read
0.992 V at 4 to 5 us after PASS_EN fell, then 1.0045 V at 11 us, above the window: the trim, held at its largest
value while PASS_EN was high, set the follower's level at 20 uA above 1.0 V there. XMLIM went from 10 um to 8 um
(about 32 nA), and the same run then stayed in the window (model_entry 3.5 % at ss_cold). The standby_entry and
retention benches still met their rows at the three corners, with retention 0.881 to 0.924 V (`signoff sim`,
amplifier and divider extracted, other blocks schematic).
