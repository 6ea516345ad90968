# Standby current and the clamp's trim loop

In standby the rail is held by a native NMOS source follower (20 units of nfet_03v3_nvt, 5/0.9 um) whose gate VG
is set by a stack, as before. What is new is a slow loop that trims the stack. A small amplifier compares VOUT
with a reference level NREF and adds a current of at most about 40 nA into the stack, which raises VG. The stack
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
| trim | XMLIM, XMTRIM | 0 to about 40 nA | PMOS whose gate VC is the amplifier's output, limited by XMLIM |
| trim amplifier | XMINP/XMINN pair, mirror from OTOP, tail, 3 MIM units of 24 um (about 3.7 pF) to VIN | 23 nA | integrates VOUT - NREF onto VC |
| start level | XMOTOP2, XMGT, XMGTS, XMTOP | 12 nA | pulls VC from VIN down to about OTOP within 10 to 60 us of power-up |
| hold | XMHCAS, XMHOLD | 0 | with PASS_EN high, pulls VC to its lowest level (largest trim) |
| bleed | XMBLEED1/2 on NREF | 0.26 uA | the follower's smallest current |
| leakage bleed | XMLEAK, XMLEAKD, XMLEAKO | 10 nA at tt, about 0.8 uA at ff_hot | twice the thin segment's off-state leakage |

The top of the amplifier's mirror hangs from OTOP, a diode carrying the amplifier's tail current. XMTRIM has a
sixteenth of its width, so with VC at OTOP the trim carries about 0.7 nA, and no travel of VC is wasted before the
trim begins. The lowest output is set by the PMOS cascodes XMCAS and XMHCAS on IB. The loop capacitor sits between
VC and VIN. At power-up VC therefore starts at VIN, and the amplifier's 5 nA alone would need some 300 us to bring
it down to OTOP, so XMTOP does that from its own gate level.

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

Each attempt was run with `signoff sim` on the retention, retention_mismatch (30 samples), standby_entry and wake
benches at tt, ss_cold and ff_hot with 0 and 20 uA. The amplifier and divider are extracted in every run and the
other blocks are schematics.

### Attempt 1: trim loop, leakage bleed, smaller clamp bias

| row | limit | worst | where |
|---|---|---|---|
| standby_current (stretch) | at most 1 uA | 1.969 uA (1.952 uA with no load) | tt, 20 uA |
| retention | 0.8 to 1.0 V | 0.881 to 0.924 V | ff_hot 20 uA, ss_cold 0 |
| retention drift over the last 10 us | | at most 0.13 mV | ss_cold, 0, one sample |
| retention_mismatch, 3 sigma | 0.8 to 1.0 V | 0.857 to 0.941 V (sigma 6.6 to 7.2 mV) | ff_hot 20 uA, ss_cold 0 |

The wake and entry rows of this attempt are in the section on its wake and entry runs below.
