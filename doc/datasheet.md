# Annexrail datasheet

Annexrail is a capless 1.2 V linear regulator for SKY130 that is also the power-gating header of an image sensor's
SRAM line buffers. It runs from the chip's 1.62 to 1.98 V supply and holds its output within 2 % without trim, for
loads of 0.1 to 2 mA in parallel with 200 pF. A thick-oxide pfet_g5v0d10v5 carries the active current. At wake-up a
thin-oxide pfet_01v8 segment charges the rail with a limited current and hands over to the thick device, so the thin
oxide is stressed only for the wake-ups (the dual-oxide header of "Impacts of gate-oxide breakdown on power-gated
SRAM", section 5). In standby a native NMOS follower holds the rail at a retention level near 0.9 V. A SystemVerilog
sequencer runs the modes from one SLEEP pin.

## Where the figures come from

Each figure names its source:

| Source | Meaning |
|---|---|
| extracted | `signoff run signoff/annexrail.toml` with the amplifier (annexrail_ea) and the divider (annexrail_div) simulated from their extracted layouts (capacitance only) and the other blocks as schematic netlists |
| annexrail_ea extracted | the same run, on a bench that holds the amplifier but not the divider |
| schematic | the same run, on a bench that holds neither drawn cell |
| cell | the drawn cell's own configuration, `signoff run signoff/annexrail_ea.toml` or `signoff/annexrail_div.toml`, fully extracted |
| model | the real-number model with its parameters from the block decks of the model bench at that corner |
| flow | the flow bench of the same run: the sequencer through the stock OpenROAD flow on sky130hd, timed at its slow and fast Liberty corners |

All of them come from the CI run, `signoff run` on each configuration under signoff/ as `make test` makes it,
on the design as committed with this datasheet. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C,
resistors and capacitors high) and ff_hot (1.98 V, 85 C, resistors and capacitors low). Typical is tt. Minimum and maximum are taken over the
three corners and every load and condition of the row.

## Pins

The regulator (cell annexrail):

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | 1.62 to 1.98 V, also the sequencer's output buffers |
| VSS | ground | |
| VOUT | output | the SRAM rail, 1.2 V active, 0.8 to 1.0 V in standby; no external capacitor |
| VREF | input | 0.6 V reference, which only drives gates (the benches feed it through 1 kohm) |
| IBIAS | input | 10 uA bias current into the pin, in every mode. The retention clamp's bias is mirrored from it, so it must stay on in standby, and the standby current rows don't include it. |
| EA_EN, PASS_EN, PRESET, THIN_EN | input | controls from the sequencer, VIN levels |

The sequencer (module annexrail_seq, clocked at 10 MHz):

| Pin | Direction | Description |
|---|---|---|
| clk | input | 10 MHz clock |
| rst_n | input | asynchronous reset, active low; all outputs low. Released with sleep low, it starts the first wake, which must come at least 100 us after VIN has reached 1.62 V (see Wake-up timing) |
| sleep | input | asynchronous; high requests standby, low requests ACTIVE. After power-up it must stay high, or rst_n low, until 100 us after VIN has reached 1.62 V, and the first rise from ACTIVE must come at least 110 us after it (see Wake-up timing and Standby entry) |
| wake_cycles[3:0] | input | wake length in clock cycles, read at the start of WAKE; values below 6 give 6 |
| ea_en, pass_en, preset, thin_en | output | regulator controls |
| ready | output | high in ACTIVE; the SRAM may draw its active current only while ready is high |

## Modes

| Mode | EA_EN | PASS_EN | PRESET | THIN_EN | READY | Rail |
|---|---|---|---|---|---|---|
| STANDBY | 0 | 0 | 0 | 0 | 0 | held by the retention clamp, 0.8 to 1.0 V, load at most 20 uA |
| PREP | 1 | 1 | 1 | 0 | 0 | amplifier and stop comparator biased, pass gate preset |
| WAKE | 1 | 1 | 1 | 1 | 0 | thin segment charges the rail to the stop at 1.173 V, the amplifier takes over |
| ACTIVE | 1 | 1 | 0 | 0 | 1 | regulated at 1.200 V, 0.1 to 2 mA |
| DRAIN | 1 | 1 | 0 | 0 | 0 | regulated while the load stops |

All outputs low is the safe state, and it is where reset leaves the sequencer.

### Wake-up timing

SLEEP passes one synchronizer flop, and the state register is the second stage. PREP begins on the second rising
clock edge after SLEEP falls, lasts one cycle, and WAKE lasts max(WAKE_CYCLES, 6) cycles. READY rises at the end of
WAKE.

| WAKE_CYCLES | WAKE length | READY after the SLEEP edge (10 MHz) |
|---|---|---|
| 0 to 6 | 6 cycles | "READY after the SLEEP edge" in the electrical table (clock on time and 2 % slow) |
| 7 to 15 | WAKE_CYCLES cycles | 100 ns more for each cycle above 6 |

The rail reaches 1.164 V and stays there, and peaks, within the wake-up time and peak of the electrical table
(extracted, wake bench, 0 and 20 uA). The sequencer's own bench checks every WAKE_CYCLES from 0 to 15 against the model:
THIN_EN lasts max(WAKE_CYCLES, 6) cycles after one cycle of PREP, and the model's rail is at least 1.164 V at READY
and never above 1.26 V (seq bench, 0 failed checks, and 0 unknown outputs in the reset test).

After a 1 us supply ramp the retention clamp takes 32 to 129 us to bring the rail from 0 V into its window. The first
wake must come at least 100 us after VIN has reached 1.62 V, and until then SLEEP stays high or rst_n low. A first
wake sooner than that starts from a rail still well below the window and overshoots above 1.26 V. With the wait, the
first wake meets the wake-up rows at every corner ("First wake-up after power-up" and "First wake-up peak" in the
electrical table, from the func bench at 20 uA). The wait holds for a supply that ramps up from 0 V in 1 us, the
fastest ramp that it covers, and a 50 us ramp was run as well. Slower ramps were not run. The table below comes from
the powerup bench (`make powerup` on commit 9b0fb83, extracted). It lets SLEEP fall at the time given, ramps the load
to 2 mA in 1 us from 6 us later, and raises SLEEP 10 us after its fall, with the load ramped back over the drain. All
times count from VIN reaching 1.62 V.

| Case | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 us ramp, highest VOUT in the wake at 20, 50, 100 and 200 us, 0 uA | 1.267, 1.210, 1.213, 1.213 V | 1.279, 1.274, 1.203, 1.204 V | 1.282, 1.220, 1.220, 1.220 V |
| the same, 20 uA | 1.313, 1.208, 1.216, 1.217 V | 1.308, 1.304, 1.206, 1.207 V | 1.317, 1.231, 1.217, 1.218 V |
| VOUT when SLEEP falls, 20 uA | 0.326, 0.690, 0.794, 0.898 V | 0.198, 0.211, 0.752, 0.911 V | 0.642, 0.782, 0.865, 0.880 V |
| lowest VOUT after the standby entry 10 us later, 20 uA | 0.863, 0.920, 0.916, 0.914 V | 0.151, 0.958, 0.956, 0.952 V | 0.884, 0.887, 0.884, 0.884 V |
| wake-up time with the wake at 100 and 200 us, 0 and 20 uA, longest | 0.630 us | 0.733 us | 0.527 us |
| SLEEP held high, time until the rail stays inside 0.8 to 1.0 V, 0 and 20 uA | 56.7 and 101.8 us | 99.1 and 128.9 us | 31.6 and 56.5 us |
| 50 us ramp, wake at 100 us, highest VOUT in the wake, 0 and 20 uA | 1.213 and 1.218 V | 1.204 and 1.207 V | 1.220 and 1.217 V |
| the same runs, lowest VOUT after the standby entry, 20 uA | 0.914 V | 0.954 V | 0.884 V |

A wake at 100 us meets its rows even where the rail has not reached the window yet (0.752 V at ss_cold with 20 uA).
With no standby load, the lowest VOUT after the entry is at least 0.963 V in every run.

### Standby entry

The clamp carries at most 20 uA, so the SRAM has to stop drawing before the pass device turns off. The retention
level holds for a steady standby draw. The clamp's trim loop follows a change of that draw slowly, so a fast step
of it takes the rail out of the window for a while.

1. SLEEP rises. On the second rising clock edge the sequencer enters DRAIN and READY falls.
2. The SRAM brings its draw down to the standby level within the drain, 10 cycles (1 us at 10 MHz).
3. PASS_EN, PRESET and THIN_EN fall together, and EA_EN one cycle later.

The first standby entry after power-up, the first SLEEP rise from ACTIVE, must come at least 110 us after VIN has
reached 1.62 V, as a first wake at 100 us with SLEEP rising 10 us later does in the power-up table of the wake-up
timing section. An entry sooner than that can take the rail below 0.8 V. With the wake at 20 us and SLEEP rising at
30 us, the rail fell to 0.151 V at ss_cold with 20 uA. With SLEEP held high from power-up, the clamp holds the rail
inside its window from 130 us after VIN has reached 1.62 V.

A SLEEP fall that reaches the state register during the drain returns to ACTIVE with no wake-up. From 2 mA with the
load ramped over the drain to 20 uA or to nothing, the rail stays inside the range that the electrical table gives
as "Rail during standby entry". With 20 uA it is back in the retention window 3.64 to 4.15 us
after SLEEP rose. With no standby load at all, the rail falls through the clamp's 0.26 uA bleed and its leakage
bleed, and takes 24.8 us at ff_hot to get below 1.0 V, while at tt and ss_cold it is still at 1.199 and 1.198 V
when the bench ends, 37.5 us after SLEEP rose (`signoff sim` of the standby_entry bench at the three corners on
commit 9c260c1, extracted).

## Electrical characteristics

<!-- typed out by doc/results.py from the sign-off run: electrical -->
| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Output voltage | 1 mA, 30 mismatch samples, mean -3 and +3 sigma | 1.1874 |  | 1.2104 | V | extracted (dc_1ma) |
| Output error, whole circuit | after power-up, the first wake-up and 1 mA |  | 1.12 | 1.39 | mV | extracted (func) |
| Amplifier offset, sigma | 30 mismatch samples |  | 1.78 |  | mV | extracted (dc_1ma) |
| Amplifier gain at 1 kHz | amplifier alone, 8 pF on its output | 62.9 | 64.0 | 64.1 | dB | cell (ea_gain) |
| Divider ratio FB/VOUT | 30 mismatch samples, mean -3 and +3 sigma | 0.49952 |  | 0.50095 |  | cell (div_ratio) |
| Phase margin | 0.1 and 2 mA | 57.9 |  | 101 | deg | extracted (loop) |
| Phase margin at light load | 0 and 20 uA | 45.7 |  | 60.1 | deg | extracted (loop) |
| Undershoot | load step 0.1 to 2 mA in 1 us. The undershoot figure is for steps from 0.1 mA. From no load the rail falls further, beyond 150 mV at the slow corner at 1.62 V and 85 C, so the load should be at least 0.1 mA before it steps to 2 mA. |  |  | 55.2 | mV | extracted (step) |
| Release peak | 2 mA to 0.1 mA or to 0 in 1 us | 1.2300 |  | 1.2353 | V | extracted (release) |
| Settling after a release | back inside 1.176 to 1.224 V from the edge's end | 0 |  | 0.361 | us | extracted (release) |
| Output with no load | 30 mismatch samples, mean -3 and +3 sigma, lowest and highest over 2 us | 1.1867 |  | 1.2147 | V | extracted (dc_noload) |
| Supply current after a release | input less load, last 2 us of the run | 36.0 |  | 53.3 | uA | extracted (release) |
| Output at a constant load | 1 and 2 mA, lowest and highest over the last 20 us of 40 us | 1.1986 |  | 1.1989 | V | extracted (dc_steady) |
| Supply rejection | 10 kHz, 1 mA | 43.8 |  |  | dB | extracted (psrr) |
| Quiescent current | active, input less load, 0.1 and 2 mA |  | 44.8, 66.5 |  | uA | extracted (iq) |
| Standby current | input less load, 27 C, 0 and 20 uA |  | 1.95, 1.97 |  | uA | extracted (retention) |
| Retention level | standby, 0 and 20 uA | 0.8805 |  | 0.9238 | V | extracted (retention) |
| Retention level with mismatch | 30 samples, mean -3 and +3 sigma | 0.8632 |  | 0.9419 | V | extracted (retention) |
| Wake-up time to 1.164 V | from the SLEEP edge, 0 and 20 uA | 0.494 |  | 0.734 | us | extracted (wake) |
| Wake-up peak | 0 and 20 uA | 1.2035 |  | 1.2204 | V | extracted (wake) |
| Wake-up input current peak | 0 and 20 uA | 1.15 |  | 2.08 | mA | extracted (wake) |
| Wake-up time with offsets | amplifier +-7.5 mV, stop comparator +-4.5 mV | 0.357 |  | 0.738 | us | extracted (wake_offsets) |
| Wake-up peak with offsets | the same runs | 1.1905 |  | 1.2422 | V | extracted (wake_offsets) |
| First wake-up after power-up | SLEEP 100 us after VIN reaches 1.62 V, 1 us ramp, 20 uA, time to 1.164 V | 0.518 |  | 0.686 | us | extracted (func) |
| First wake-up peak | the same runs | 1.2063 |  | 1.2171 | V | extracted (func) |
| READY after the SLEEP edge | WAKE_CYCLES 6, clock 100 and 102 ns | 0.899 |  | 0.918 | us | extracted (wake_ready) |
| Rail fall at READY | load ramped to 2 mA in 1 us from READY | 27.4 |  | 47.3 | mV | extracted (wake_ready) |
| Light-load rail after READY | 0.5 to 5 us after READY, 0 and 20 uA | 1.1989 |  | 1.2102 | V | extracted (wake) |
| Hand-over margin | last thin stop before THIN_EN falls | 151 |  | 405 | ns | extracted (wake) |
| Hand-over margin with offsets | amplifier +-7.5 mV, stop comparator +-4.5 mV | 116 |  | 546 | ns | extracted (wake_offsets) |
| Stop comparator offset, sigma | 30 mismatch samples |  | 1.70 |  | mV | schematic (thin_offset) |
| Overshoot detector offset, sigma | 30 mismatch samples |  | 1.26 |  | mV | schematic (over_offset) |
| Rail during standby entry | from 2 mA, load off over the drain | 0.8797 |  | 1.2464 | V | extracted (standby_entry) |
| On-chip output capacitance | MIM array |  | 20.1 |  | pF | schematic (cout) |
| Model output at 1 mA |  | 1.1986 |  | 1.1989 | V | model (model) |
| Model against transistors | 0.1, 0.3, 0.7, 1.5 and 2 mA | 0.030 |  | 0.203 | mV | model (model) |
| Sequencer setup slack | slow and fast corners, 5 % derate, 10 MHz | 77.1 |  |  | ns | flow (flow) |
| Sequencer hold slack | the same | 0.119 |  |  | ns | flow (flow) |
<!-- end of electrical -->

The table is typed out by doc/results.py from the CI run of the commit that holds it, and CI fails when a printed
digit differs. Load regulation is typed out from the same run's model bench, which simulates the transistor
regulator at 0.1 and 2 mA with no mismatch before it compares the model with it:

<!-- typed out by doc/results.py from the sign-off run: load-regulation -->
| Corner | VOUT at 0.1 mA | VOUT at 2 mA | Load regulation |
|---|---|---|---|
| ff_hot | 1.19895 V | 1.19862 V | 0.33 mV |
| ss_cold | 1.19874 V | 1.19878 V | -0.04 mV |
| tt | 1.19892 V | 1.19892 V | 0.00 mV |
<!-- end of load-regulation -->

Quiescent and standby current, the amplifier's and the stop comparator's offsets and the output capacitance are
stated at typical only, as the specification asks. The standby current is above the 1 uA that the specification
sets as a stretch target (three attempts in the standby current note). The lowest pass-gate voltage at which the
amplifier keeps 60 dB of gain (row ea_swing in the project overview's results table) is above the project's target
of 0.32 V, so where the heaviest load at the slow corner pulls the gate below that level, the loop has less than
60 dB of amplifier gain. The output and load regulation rows above hold all the same. The row stands open in the
project's list of open items.

## Error budget

The specification allows 24 mV of untrimmed error at 1 mA (1.176 to 1.224 V). The shares below are at the output.

<!-- typed out by doc/results.py from the sign-off run: error-budget -->
| Contribution | How it is obtained | At VOUT (3 sigma or worst) | Share of 24 mV |
|---|---|---|---|
| Amplifier offset | 3 x 1.78 mV (ea_offset, tt, 30 samples) x VOUT/FB of 2 | 10.70 mV | 44.6 % |
| Divider matching | 3 sigma of FB/VOUT over its mean (div_ratio of the divider alone, 30 samples, worst at ss_cold) times 1.2 V | 1.63 mV | 6.8 % |
| Systematic error | mean of the 30 samples of vout_1ma less 1.200 V: tt -0.96 mV, ss_cold -1.08 mV, ff_hot -1.22 mV | 1.22 mV | 5.1 % |
| Sum | random parts added as root of squares, systematic added in full | 12.04 mV | 50.2 % |
| Measured | vout_1ma, 3 sigma about the mean, worst at ss_cold; furthest from 1.200 V: 1.1874 V at ss_cold | 11.49 mV | 47.9 % |
<!-- end of error-budget -->

The budget is typed out from the same run as the electrical table. The amplifier's input pair takes the largest
share of the allowance, so it is where a trimmed or chopped version would start. Where the budget's sum and the measured
spread agree, the mismatch of the other blocks adds little. The specification's stretch target of 12 mV
(vout_1ma_12mv) is missed, see the project overview's results table and the note on the 12 mV attempt.

## Area

| Cell | Area | Source |
|---|---|---|
| annexrail_ea | 5556 um2 | drawn (layout/annexrail_ea.tcl) |
| annexrail_div | 8619 um2 | drawn (layout/annexrail_div.tcl) |
| annexrail_pass | 12520 um2 | estimate |
| annexrail_cout | 17710 um2 | estimate |
| annexrail_cc | 7090 um2 | estimate |
| annexrail_wake | 2300 um2 | estimate |
| annexrail_clamp | 8870 um2 | estimate |
| annexrail_bias | 1610 um2 | estimate |
| annexrail_seq | 3600 um2 (60 x 60 um die, 120 cells besides fill) | flow |
| Total | about 67900 um2 | |

The estimates come from doc/estimate_area.py, run on the netlists committed with this datasheet as

```
python3 doc/estimate_area.py --drawn annexrail_ea=5556 annexrail_div=8619 annexrail_pass annexrail_cout annexrail_cc annexrail_wake annexrail_clamp annexrail_bias
```

It adds up each cell's device footprints (a transistor's gate plus
0.5 um of diffusion each side, a capacitor plate plus 0.5 um all round, a resistor body plus 1 um heads) and scales
transistors by 4.60 and passives by 1.70, the two factors that turn the drawn amplifier's and divider's footprints
into their drawn areas.

## Curves

![VOUT against load at the three corners, transistors and model](curve_load.png)

![Wake-up from retention at tt with the controls](curve_wake.png)

![Loop gain and phase at 0.1 and 2 mA, tt](curve_loop.png)

![Supply rejection at 1 mA at the three corners](curve_psrr.png)

The layouts of the two drawn cells:

![annexrail_ea](annexrail_ea.png)

![annexrail_div](annexrail_div.png)

`make plots` redraws every figure: doc/plot_curves.py runs the model, wake, loop and psrr benches with `signoff sim`
and plots their output, and doc/plot_layout.py renders the layouts.

## Real-number model

model/annexrail_model.sv gives VOUT as a real value from the load current, VIN, VREF and the four controls, for the
sensor chip's own simulations. Its parameters are measured at one corner by model/extract.py, which runs block
decks (divider, pass device, amplifier, its transconductance, the capacitors, the clamp, the standby draw and the
thin segment) and
writes a file that the model reads at time zero through `+model_params=FILE`:

```
SIGNOFF_HEADER=corner.spice SIGNOFF_NETLIST=cells.spice SIGNOFF_VDD=1.8 python3 model/extract.py run/ tt.params
```

In ACTIVE the model solves VOUT = (VREF + offset + (G - G_ref) / gain) / beta, with G the gate voltage at which the
pass device carries the load, the divider and the bleed, and limits it by the pass device's dropout. The clamp only
sources, so in STANDBY and PREP a rail above its level falls through the load and what the blocks draw in standby
(the standby-draw deck), and a rail at or below it settles to the clamp's level less its slope times the load. In WAKE the thin segment's current charges
the rail's capacitance up to the stop, and then the loop settles to its level with one pole at its crossover. The
model's DC output agrees with the transistors within the figure of the line "Model against transistors" of the electrical table,
against the 5 mV that the specification allows.
