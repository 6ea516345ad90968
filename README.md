# Annexrail

Annexrail is a capless 1.2 V linear regulator IP for SKY130 that doubles as the power-gating header of an image
sensor's SRAM line buffers. It runs from the chip's 1.62 to 1.98 V supply and holds its output within 2 % without
trim. A wide thick-oxide pfet_g5v0d10v5 is the pass device and carries the active current for the chip's life. At
wake-up a small thin-oxide pfet_01v8 segment charges the rail quickly and hands over to the thick device, so the thin
oxide only sees stress for a tiny part of the time (the dual-oxide header of "Impacts of gate-oxide breakdown on
power-gated SRAM", section 5). In standby an NMOS source follower holds the rail at a retention level near 0.9 V, and
a SystemVerilog sequencer runs the modes.

```
 VREF ─►┌───────────────┐  G   ┌──────────────────────────┐
   FB ─►│ annexrail_ea  ├─────►│ annexrail_pass            │
        └───────────────┘      │ thick PMOS, gate pull-up, ├──┐
          ▲   ▲ IB_EA + IA     │ preset clamp, sense       │  │
          │   └────────────────┤ replica, overshoot        │  │
          │                    │ detector (FBO) ─► OVER    │  │
          │                    └──────────────────────────┘  │
          │        annexrail_cc (Cc + Rz, G to VOUT; switched feed-forward to FB)
          │        annexrail_wake (thin PMOS, stop at FBW, ─┤
          │          hand-over sink on G)                   │
          │        annexrail_clamp (follower, trim loop) ───┼──► VOUT ─► SRAM load, 0.1 to 2 mA ∥ 200 pF
          │        annexrail_cout (20 pF MIM) ──────────────┘
        annexrail_div (FB, FBW, FBO, feed-forward MIM) ◄── VOUT
 annexrail_bias: IBIAS ─► IB_EA (EA_EN, keep-alive, boost with PRESET or OVER), IB_WAKE (PRESET), IB_PRESET,
                 IB_CLAMP, IB_OVER (EA_EN)
 annexrail_seq: CLK, RST_N, SLEEP, WAKE_CYCLES ─► EA_EN, PASS_EN, PRESET, THIN_EN, READY
```

## Results

The tables below are typed out by doc/results.py from the sign-off run that `make test` and CI make: each row's
figures from the run's spec/values.csv, its status from the run's report.json, and the open items from
signoff/pending. CI runs `python3 doc/results.py --check` after the sign-off and fails when a printed digit differs
from the committed tables, so they always show the run of the commit that holds them. `python3 doc/results.py`
types them out again after a run.

The amplifier (annexrail_ea) and the divider (annexrail_div) are simulated from their extracted layouts
(capacitance only) in every bench that includes them; the other blocks are schematic netlists, so signoff labels
every row "on the schematic". The Source column says which applies: "extracted" where the bench holds both drawn
cells, "annexrail_ea extracted" where it holds only the amplifier, "schematic" where it holds neither. Worst is the
figure that signoff judges nearest to its limit, or the range of a row with two limits, over the corners tt (1.8 V,
27 C), ss_cold (1.62 V, -20 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low) and every case of the
row; Where gives the corner and case of the worst figure.

<!-- typed out by doc/results.py from the sign-off run: results-binding -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt, error of VOUT from 1.2 V after power-up, wake and 1 mA (tt) | at most 24 mV | 1.12 mV | tt | extracted | met |
| function_all, the same at every corner | at most 24 mV | 1.39 mV | ff_hot | extracted | met |
| vout_1ma, output at 1 mA, 3 sigma of 30 mismatch samples | 1.176 to 1.224 V | 1.1874 to 1.2104 V | ss_cold, 3 sigma of 30 samples | extracted | met |
| vout_1ma_12mv, the same within 12 mV (stretch) | 1.188 to 1.212 V | 1.1874 to 1.2104 V | ss_cold, 3 sigma of 30 samples | extracted | missed (stretch) |
| ea_offset, amplifier offset sigma | at most 2.5 mV | 1.78 mV | tt, sigma of 30 samples | extracted | met |
| phase_margin, loop at 0.1 and 2 mA | at least 45 deg | 57.9 deg | ss_cold, 2 mA | extracted | met |
| undershoot, load step 0.1 to 2 mA in 1 us | at most 150 mV | 55.2 mV | ff_hot | extracted | met |
| psrr_10k, supply rejection at 10 kHz and 1 mA | at least 40 dB | 43.8 dB | ss_cold | extracted | met |
| wake_time, wake from retention, 0 and 20 uA | at most 1 us | 0.734 us | ss_cold, 0 uA | extracted | met |
| wake_overshoot, highest VOUT in the wake | at most 1.26 V | 1.2204 V | ff_hot, 0 uA | extracted | met |
| wake_inrush, peak input current in the wake | at most 15 mA | 2.08 mA | ff_hot, 20 uA | extracted | met |
| iq, active, input less load, 0.1 and 2 mA (tt) | at most 110 uA | 66.5 uA | tt, 2 mA | extracted | met |
| standby_current, standby, input less load, 27 C (stretch) | at most 1 uA | 1.97 uA | tt, 20 uA | extracted | missed (stretch) |
| retention, rail in standby, 0 and 20 uA | 0.8 to 1 V | 0.8805 to 0.9238 V | ss_cold, 0 uA | extracted | met |
| cout_mim, output MIM capacitance (tt) | at most 100 pF | 20.1 pF | tt | schematic | met |
<!-- end of results-binding -->

The project's configuration adds rows of its own, from the reviews of the plan, of the first landing, of the
release and of the light-load work (the design review):

<!-- typed out by doc/results.py from the sign-off run: results-project -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| steady_low, lowest VOUT over the last 20 us at a constant 1 and 2 mA | 1.176 to 1.224 V | 1.1986 to 1.1989 V | ff_hot, 1 mA | extracted | met |
| steady_high, highest VOUT in the same window | 1.176 to 1.224 V | 1.1986 to 1.1989 V | ff_hot, 1 mA | extracted | met |
| steady_idle, input less load in the same window | at most 110 uA | 77.1 uA | ff_hot, 2 mA | extracted | met |
| ready_time, READY after the SLEEP edge, clock of 100 and 102 ns | at most 1 us | 0.918 us | ss_cold, 102 ns clock, 0 uA | extracted | met |
| ready_undershoot, load ramped to 2 mA from READY | at most 150 mV | 47.3 mV | tt, 100 ns clock, 0 uA | extracted | met |
| thin_offset, stop comparator offset sigma (tt) | at most 1.5 mV | 1.70 mV | tt, sigma of 30 samples | schematic | missed, pending |
| wake_offset_time, wake time, amplifier and stop comparator offsets at 3 sigma of their bars | at most 1 us | 0.738 us | ss_cold, 0 uA, amplifier -7.5 mV, stop -4.5 mV | extracted | met |
| wake_offset_overshoot, highest VOUT in the same runs | at most 1.26 V | 1.2422 V | ff_hot, 0 uA, amplifier +7.5 mV, stop -4.5 mV | extracted | met |
| ea_swing, lowest gate voltage with 60 dB of gain | at most 0.32 V | 0.4194 V | ff_hot | extracted | missed, pending |
| light_load_high, highest VOUT 0.5 to 5 us after READY | 1.176 to 1.224 V | 1.2017 to 1.2102 V | ff_hot, 0 uA | extracted | met |
| light_load_low, lowest VOUT in the same window | 1.176 to 1.224 V | 1.1989 to 1.2004 V | ss_cold, 20 uA | extracted | met |
| handover, last thin stop before THIN_EN falls | at least 100 ns | 151 ns | ss_cold, 0 uA | extracted | met |
| handover_offsets, the same with offsets at 3 sigma | at least 0 ns | 116 ns | ss_cold, 0 uA, amplifier -7.5 mV, stop +4.5 mV | extracted | met |
| entry_low, lowest VOUT in standby entry from 2 mA | at least 0.8 V | 0.8797 V | ff_hot, 20 uA | extracted | met |
| entry_high, highest VOUT in the same runs | at most 1.26 V | 1.2464 V | ff_hot, 0 uA | extracted | met |
| retention_mismatch, retention, 3 sigma of 30 samples | 0.8 to 1 V | 0.8632 to 0.9419 V | ss_cold, 0 uA, 3 sigma of 30 samples | extracted | met |
| phase_margin_light, loop at 0 and 20 uA | at least 45 deg | 45.7 deg | tt, 0 uA | extracted | met |
| release_peak, highest VOUT, 2 mA to 0.1 mA or to 0 in 1 us | at most 1.26 V | 1.2353 V | ss_cold, to 0 uA | extracted | met |
| release_settle, from the release edge's end back inside 1.176 to 1.224 V for good | at most 5 us | 0.361 us | ss_cold, to 0 uA | extracted | met |
| idle_after_release, input less load at the end of the release | at most 110 uA | 53.3 uA | ff_hot, to 0.1 mA | extracted | met |
| vout_noload_low, lowest VOUT with no load, 3 sigma of 30 samples | 1.176 to 1.224 V | 1.1867 to 1.2147 V | ff_hot, 3 sigma of 30 samples | extracted | met |
| vout_noload_high, highest VOUT with no load, 3 sigma of 30 samples | 1.176 to 1.224 V | 1.1867 to 1.2147 V | ff_hot, 3 sigma of 30 samples | extracted | met |
| vout_noload_drift, no-load drift over the last 5 us, every sample | at most 0.1 mV | 0.013 mV | tt, sample 6 | extracted | met |
| idle_after_noload, input less load at the end of the no-load run, every sample | at most 110 uA | 52.0 uA | ff_hot, sample 12 | extracted | met |
| over_offset, overshoot detector offset sigma (tt) | at most 1.5 mV | 1.26 mV | tt, sigma of 30 samples | schematic | met |
| release_mismatch, release to 0, 3 sigma of 30 samples (tt) | at most 1.26 V | 1.2406 V | tt, to 0 uA, 3 sigma of 30 samples | extracted | met |
| release_offsets, release peak, amplifier and detector offsets at 3 sigma of their bars | at most 1.26 V | 1.2553 V | tt, to 0 uA, amplifier -7.5 mV, detector +4.5 mV | extracted | met |
| release_offsets_low, lowest VOUT 23 to 25 us after the release, the same runs | 1.176 to 1.224 V | 1.1838 to 1.2180 V | ff_hot, to 0 uA, amplifier +7.5 mV, detector +4.5 mV | extracted | met |
| release_offsets_high, highest VOUT in the same window and runs | 1.176 to 1.224 V | 1.1838 to 1.2180 V | ff_hot, to 0 uA, amplifier +7.5 mV, detector +4.5 mV | extracted | met |
| release_offsets_settle, the same with amplifier and detector offsets | at most 5 us | 2.14 us | ss_cold, to 0 uA, amplifier -7.5 mV, detector +4.5 mV | extracted | met |
| idle_after_offsets, the same with amplifier and detector offsets | at most 110 uA | 186 uA | ff_hot, to 0 uA, amplifier +7.5 mV, detector -4.5 mV | extracted | missed, pending |
| light_load_offsets_high, highest VOUT after READY with the wake offsets | 1.176 to 1.224 V | 1.1862 to 1.2294 V | ff_hot, 0 uA, amplifier +7.5 mV, stop -4.5 mV | extracted | missed, pending |
| light_load_offsets_low, lowest VOUT in the same runs | 1.176 to 1.224 V | 1.1776 to 1.2154 V | ss_cold, 0 uA, amplifier -7.5 mV, stop +4.5 mV | extracted | met |
| powerup_wake_time, first wake, 100 us after VIN reaches 1.62 V | at most 1 us | 0.686 us | ss_cold | extracted | met |
| powerup_overshoot, highest VOUT in the first wake | at most 1.26 V | 1.2171 V | ff_hot | extracted | met |
| powerup_inrush, peak input current in the first wake | at most 15 mA | 2.09 mA | ff_hot | extracted | met |
<!-- end of results-project -->

The real-number model, the sequencer's own benches and its flow:

<!-- typed out by doc/results.py from the sign-off run: results-model -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| model_match, model against transistors at 0.1, 0.3, 0.7, 1.5 and 2 mA | at most 5 mV | 0.203 mV | ff_hot | model | met |
| model_vout, model output at 1 mA | 1.176 to 1.224 V | 1.1986 to 1.1989 V | ff_hot | model | met |
| seq_bench, failed checks of the sequencer's bench around the model | at most 0 | 0 | tt | model and RTL (Icarus) | met |
| seq_reset, outputs unknown after reset with X and Z inputs | at most 0 | 0 | tt | model and RTL (Icarus) | met |
| flow_route, routing violations | at most 0 | 0 | tt | flow | met |
| flow_setup, worst setup slack, 5 % derate | at least 0 ns | 77.1 ns | tt | flow | met |
| flow_hold, worst hold slack, 5 % derate | at least 0 ns | 0.119 ns | tt | flow | met |
| model_entry, standby entry time at 20 uA, model against transistors | at most 20 % | 3.48 % | ss_cold | model | met |
<!-- end of results-model -->

signoff/annexrail_crossings.toml runs the wake, loop, supply-rejection and constant-load benches at three crossing
corners: ss_cold_hv (ss, 1.98 V, -20 C) and ss_hot_lv (ss, 1.62 V, 85 C), both with res and cap high, which have
the least loop and hand-over margin, and ff_hot_lv (ff, 1.62 V, 85 C, res and cap low), where the overshoot
detector's first stage has the least headroom. These corners return the bias generator's 10 Mohm and 1 pF to VIN,
the sign-off corners to ground:

<!-- typed out by doc/results.py from the sign-off run: results-crossings -->
| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| steady_low, lowest VOUT over the last 20 us at a constant 1 and 2 mA | 1.176 to 1.224 V | 1.1985 to 1.1990 V | ff_hot_lv, 1 mA | extracted | met |
| steady_high, highest VOUT in the same window | 1.176 to 1.224 V | 1.1985 to 1.1990 V | ff_hot_lv, 1 mA | extracted | met |
| steady_idle, input less load in the same window | at most 110 uA | 71.3 uA | ff_hot_lv, 2 mA | extracted | met |
| wake_time, wake from retention, 0 and 20 uA | at most 1 us | 0.621 us | ss_hot_lv, 0 uA | extracted | met |
| wake_overshoot, highest VOUT in the wake | at most 1.26 V | 1.2167 V | ff_hot_lv, 20 uA | extracted | met |
| handover, last thin stop before THIN_EN falls | at least 100 ns | 272 ns | ss_hot_lv, 0 uA | extracted | met |
| light_load_high, highest VOUT 0.5 to 5 us after READY | 1.176 to 1.224 V | 1.2030 to 1.2107 V | ff_hot_lv, 0 uA | extracted | met |
| light_load_low, lowest VOUT in the same window | 1.176 to 1.224 V | 1.1929 to 1.1999 V | ss_cold_hv, 20 uA | extracted | met |
| phase_margin, loop at 0.1 and 2 mA | at least 45 deg | 47.7 deg | ss_cold_hv, 2 mA | extracted | met |
| phase_margin_light, loop at 0 and 20 uA | at least 45 deg | 42.1 deg | ss_hot_lv, 0 uA | extracted | missed, pending |
| psrr_10k, supply rejection at 10 kHz and 1 mA | at least 40 dB | 42.0 dB | ss_hot_lv | extracted | met |
| steady_mismatch_low, lowest VOUT at a constant 1 mA, every one of 30 samples | 1.176 to 1.224 V | 1.1926 to 1.2056 V | ff_hot_lv, 1 mA, sample 25 | extracted | met |
| steady_mismatch_high, highest VOUT in the same runs | 1.176 to 1.224 V | 1.1926 to 1.2056 V | ff_hot_lv, 1 mA, sample 25 | extracted | met |
| steady_mismatch_idle, input less load in the same runs | at most 110 uA | 66.1 uA | ff_hot_lv, 1 mA, sample 26 | extracted | met |
<!-- end of results-crossings -->

The drawn cells have configurations of their own, each with one row on the cell alone:

<!-- typed out by doc/results.py from the sign-off run: results-cells -->
| Cell | DRC | LVS | Area | Own row | Worst | Where | Verdict |
|---|---|---|---|---|---|---|---|
| annexrail_ea | no violation | 21 devices and 7 ports match | 5556 um2 | ea_gain, at least 60 dB | 62.9 dB | ss_cold | PASS |
| annexrail_div | no violation | 94 devices and 6 ports match | 8619 um2 | div_ratio, 0.49875 to 0.50125 | 0.50095 | ff_hot, 3 sigma of 30 samples | PASS |
<!-- end of results-cells -->

The planted faults, each applied to a copy of the project by the sign-off, and whether the row or check that it
aims at failed:

<!-- typed out by doc/results.py from the sign-off run: results-faults -->
| Fault | Configuration | Caught |
|---|---|---|
| fault_divider_row | annexrail | yes: caught by spec:model_vout: 1.08971 V (at least 1.176, at most 1.224) at ff_hot |
| fault_miller_cap | annexrail | yes: caught by spec:phase_margin: 13.3286 deg (at least 45) at ss_cold iload=0.0001 |
| fault_rtl_n_min | annexrail | yes: caught by spec:seq_bench: 71 (at most 0) at tt |
| fault_rtl_thin_cycle | annexrail | yes: caught by spec:seq_bench: 76 (at most 0) at tt |
| divider_layout_tap | annexrail_div | yes: caught by lvs:annexrail_div: res_high_po: 5 in the layout, 4 in the schematic (parallel ones as one) |
<!-- end of results-faults -->

`make crossings` (outside CI) runs eight benches (iq, dc_1ma, loop, wake, retention, thin_offset, dc_steady and
psrr) at six crossing corners and fails on any missing figure. The crossings note records the sweep as it was last
run, before the light-load and release work, and says which rows ran; of the present circuit only dc_steady and
psrr have been run there. Rows
that are missed stand in signoff/pending with their figures, so their runs end SIGNOFF OPEN. Only a last line of
SIGNOFF PASS is signed off. The [datasheet](doc/datasheet.md) gives the characteristics, the error budget, the area
and the main curves; its electrical table and error budget are typed out from the same run, and its curves were
not drawn again after the light-load and release work.

## Getting started

The project needs the sign-off command `signoff`, ngspice 45 (with its vlnggen script), Verilator 5, Icarus Verilog,
Magic, Netgen, KLayout, the SKY130A kit under `$PDK_ROOT`, the OpenROAD flow scripts under `$FLOW_HOME` with Yosys and
OpenROAD, make, g++ and python3. On a fresh machine two commands do all the set-up:

```
make sim     # the whole circuit at typical: power-up, standby, wake through the sequencer, 1 mA
make test    # sequencer build and lint, the drawn cells, every sign-off configuration, the project's own tests
```

`.ci/run` installs the Debian and Python packages that these use and then calls `make test`, which runs every
configuration under signoff/, then `make logs` (benches/scan_logs.py fails on "can't parse" or "singular matrix" in
any log of those runs, which signoff lets pass) and `make results` (the committed tables against the runs), and
last the unit tests. A whole `.ci/run` on a clean clone of 4e5c642 took 16.1 minutes of wall time on 8 cores, 13.3 of them
for the regulator's rows and 1.1 for its planted faults; the swing bench, which took 25 minutes before it fed IA
from a fixed current, now takes about 10 s a corner. A single bench at one
corner runs with `signoff sim signoff/annexrail.toml BENCH --corner tt` once `make rtl layout` has built the
sequencer and the drawn cells. `make layout` draws annexrail_ea and annexrail_div from their Magic scripts into
build/layout/, and `make plots` renders the PNGs under doc/ from them and from bench runs. `make crossings` runs the longer sweep of the crossing corners
(see the crossings note), which is not part of CI and fails when any run crashes or leaves a figure out. `make powerup`
runs the power-up sweep of the datasheet's wake-up timing section into build/powerup/, outside CI, in about half an
hour on 8 cores. `make flow` takes the sequencer through the
stock OpenROAD flow installed at `$FLOW_HOME` into build/flow/, in about a minute.

## Operation

The sequencer (rtl/annexrail_seq.sv) runs on the 10 MHz clock and moves through five states. All-zero controls are
the safe state, so a sequencer in reset leaves the pass gate at VIN and the rail on the clamp.

| state | EA_EN | PASS_EN | PRESET | THIN_EN | READY | rail |
|---|---|---|---|---|---|---|
| STANDBY | 0 | 0 | 0 | 0 | 0 | held by the clamp, 0.8 to 1.0 V |
| PREP | 1 | 1 | 1 | 0 | 0 | amplifier and thin comparator biased, gate pulled to the preset |
| WAKE | 1 | 1 | 1 | 1 | 0 | thin segment charges to 1.173 V, amplifier takes over |
| ACTIVE | 1 | 1 | 0 | 0 | 1 | regulated at 1.200 V, the active load may run |
| DRAIN | 1 | 1 | 0 | 0 | 0 | still regulated, the load must stop |

### Power-up

After a 1 us supply ramp the retention clamp takes 32 to 129 us to bring the rail up from 0 V into its window, so
the first wake and the first standby entry have to wait:

- SLEEP stays high, or rst_n low, until 100 us after VIN has reached 1.62 V. A first wake sooner than that starts
  from a rail still well below the retention window and overshoots above 1.26 V.
- The first SLEEP rise from ACTIVE comes at least 110 us after VIN has reached 1.62 V. An entry sooner than that
  can take the rail below 0.8 V.
- With SLEEP held high, the clamp holds the rail inside 0.8 to 1.0 V from 130 us after VIN has reached 1.62 V.

A wake at 100 us meets the wake-up rows even where the rail has not reached the window yet. These times hold for a
supply that ramps up from 0 V in 1 us, the fastest ramp that they cover, and a 50 us ramp was run as well (no slower
one). The datasheet's wake-up timing section gives the runs (`make powerup`), and the func bench keeps the wait, so
the powerup_wake_time, powerup_overshoot and powerup_inrush rows judge its first wake at every corner.

### Wake-up

SLEEP passes a flop whose output only the next-state logic reads, so the state register is the synchronizer's second
stage and PREP begins on the second rising clock edge after SLEEP falls. PREP lasts one cycle and WAKE lasts
max(WAKE_CYCLES, 6) cycles, then READY rises. READY is the permission for the active load. With WAKE_CYCLES at 6 or
below it rises within the ready_time row of the results table, which the wake_ready bench measures with SLEEP 3 ns
after a clock edge and a clock on time and 2 % slow (102 ns). Each cycle above 6 adds a clock period.

SLEEP during PREP or WAKE returns to STANDBY with no drain, because READY has not risen yet. PASS_EN, PRESET and
THIN_EN fall together and EA_EN one cycle later, so the gate is held at VIN before the amplifier stops.

From PREP on, a clamp in annexrail_pass keeps the pass gate no higher than a pfet_g5v0d10v5 replica's level, where
the pass device carries about 5 uA. In PREP and WAKE the amplifier's bias is boosted to about 30 uA, and the boost
fades over about 3 us once PRESET falls. The thin segment (80 units of the current-limit replica, 0.4 to 0.8 mA)
charges the rail until FBW passes VREF, which happens at 1.173 V, below the amplifier's lowest target. The
amplifier then pulls the gate below the preset and the rail rises past the stop, so the thin driver stops by itself
before THIN_EN falls. While the thin driver fires, a 14 uA sink in annexrail_wake also pulls the gate down, so the
thick device takes over within a few firings. The wake bench prints how long before THIN_EN the driver stopped
(handover_ns) and how often it fired (thin_firings). The active bleed of annexrail_pass (about 9 uA) is on with
PASS_EN, so the rail can't creep up at light load while the gate sits near the ceiling.

### Light load and load release

Between READY and the first access, and whenever the line buffers idle, the rail may draw nothing at all. The
pass device then carries only the divider and the bleed, about 15 uA, and its output pole falls toward the loop's
crossover. Three parts keep the loop stable and accurate there:

- The amplifier's bias follows the pass current. A 3 uA mirror sets its base, and a 1/1000 replica of the pass
  device adds its own current, so the amplifier idles at about a third of its full bias. The iq bench at tt reads
  2.8 uA from the mirror and 0.6 uA from the replica at 0.1 mA, and 4.1 uA from the replica at 2 mA. This lowers
  the crossover at light load and the quiescent current at every load.
- In ACTIVE and DRAIN a 3.6 pF feed-forward capacitor in annexrail_cc joins the divider's 1.1 pF from the
  divider's top to FB. Its zero and pole sit near the light-load crossover. In PREP and WAKE its lower plate is
  parked on VREF, so FBW does not lead the charging rail any further than before.
- The gate ceiling stays on with PASS_EN, so that G can't run up to VIN after a wake-up overshoot, but in ACTIVE
  and DRAIN a wider level shift raises it by about 100 mV, clear of the level that no load needs.

The undershoot figure is for steps from 0.1 mA. From no load the rail falls further, beyond 150 mV at the slow
corner at 1.62 V and 85 C, so the load should be at least 0.1 mA before it steps to 2 mA.

On a load release the amplifier has to lift G quickly while its bias is low. An overshoot detector in
annexrail_pass compares FBO, the divider tap one unit below FB, with VREF, so it trips at 1.228 V, and turns on
the amplifier's boost for some 3 us. The release bench drops the load from 2 mA to 0.1 mA or to nothing in 1 us
and prints the highest VOUT and the time until the rail is back inside 1.176 to 1.224 V. In steady regulation
the detector's first stage sits 0.32 V or more above its second stage's trip, so the detector stays off at a
constant load; the dc_steady bench holds 1 and 2 mA for 40 us and its rows judge the rail and the supply current
over the last 20 us, at the sign-off corners and the crossing corners in CI.

The quiescent current at 0.1 mA and tt is divided between the blocks by the iq bench itself, which simulates a
copy of the top level with a 0 V source in every block's VIN and VOUT pin (benches/include/annexrail_ammeters.spice,
held to the top level by a test). A block's share is its current from VIN plus its current from the rail, so the
shares add up to the iq row's figure:

<!-- typed out by doc/results.py from the sign-off run: results-iq -->
| Part | Current |
|---|---|
| amplifier, with the bias that it sinks into annexrail_bias and the sense replica | 19.9 uA |
| pass block: active bleed, overshoot detector, preset and sense replicas | 17.2 uA |
| divider | 7.35 uA |
| retention clamp, its trim loop and bleed | 0.424 uA |
| thin segment and stop comparator, off | 0.002 uA |
| Miller network switches | 0.001 uA |
| bias block, from VIN (IBIAS feeds it) | 0.000 uA |
| total, as the iq row reads it | 44.8 uA |
<!-- end of results-iq -->

### Entering standby

The clamp can only carry the standby load (at most 20 uA), so the load has to stop before the pass device is turned
off. The exit protocol is:

1. SLEEP rises. On the second rising clock edge the sequencer enters DRAIN and READY falls.
2. The SRAM stops its access and brings its draw down to the standby level before the drain ends. The drain lasts
   10 clock cycles from READY's fall (1 us at 10 MHz), and the regulator holds the rail meanwhile.
3. PASS_EN falls, the gate is pulled to VIN and the clamp takes the rail down into its window. EA_EN falls one cycle
   later.

If SLEEP falls again during the drain, the sequencer goes straight back to ACTIVE and READY rises on the next edge,
with no wake-up. Like every SLEEP edge, the fall reaches the state register one edge later, so it must come before
the drain's last cycle. A fall in that last cycle ends in STANDBY for one cycle and a fresh PREP and WAKE follow, and
a fall in the cycle where EA_EN alone is still high drops EA_EN for one cycle before the wake-up. As an example, the standby_entry bench starts from 2 mA
in ACTIVE and ramps the load down over the drain, and runs 37.5 us after SLEEP rises. With 20 uA left the rail
rises to at most 1.241 V as the load stops and is inside the retention window 3.64 to 4.15 us after SLEEP rose. With
no load at all the clamp's trim loop and its 0.26 uA bleed take the rail into the window slowly: 24.8 us at ff_hot,
where the leakage bleed is largest, while at tt and ss_cold the rail is still at 1.199 and 1.198 V at the end of the
run (t_window_us and the lowest VOUT of `signoff sim signoff/annexrail.toml standby_entry` at the three corners on
commit 9c260c1, whose circuit is the CI run's; t_window_us is judged by no row). No longer run is part of CI.

## Blocks

| cell | ports | contents |
|---|---|---|
| annexrail_bias | VIN VSS IBIAS EA_EN PRESET OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER | IBIAS diode, gated and always-on NMOS mirrors, amplifier boost from PRESET or OVER with a 3 us release, 19 nA clamp mirror |
| annexrail_ea | VIN VSS VREF FB OUT IB EN | folded cascode, lvt PMOS pair, NMOS cascoded sinks, lvt cascode mirror |
| annexrail_cc | G VOUT VSENSE FB VREF VIN VSS PASS_EN PRESET | 4 pF MIM in series with 16 kohm of res_high_po; 3.6 pF feed-forward from VSENSE to FB in ACTIVE and DRAIN, parked on VREF otherwise |
| annexrail_div | VOUT FB FBW VSS EN FBO | 88 res_high_po units of 2.85 x 15 um, FBO at unit 43, FB at unit 44, FBW at unit 45, 1.1 pF feed-forward MIM, foot switch |
| annexrail_pass | VIN VSS G VOUT PASS_EN PRESET IB IA FBO VREF IBO OVER | 1.2 mm pfet_g5v0d10v5, gate pull-up, preset replica and clamp raised in ACTIVE, 1/1000 sense replica feeding the amplifier's bias (IA), overshoot detector (OVER), 9 uA active bleed |
| annexrail_wake | VIN VSS VOUT FBW VREF IB EN G | thin pfet_01v8 segment, current-limit replica, two-stage stop comparator with 2.5 mV of hysteresis, gate switches, hand-over sink on G |
| annexrail_clamp | VIN VSS VOUT IB PASS_EN | native NMOS follower on a stack, nanoamp trim loop held at its largest-load end while PASS_EN is high, 0.26 uA bleed and a leakage bleed |
| annexrail_cout | VOUT VSS | four 5 pF MIM units |
| annexrail (top) | VIN VSS VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN | the blocks above |
| annexrail_seq (rtl/) | clk rst_n sleep wake_cycles[3:0] ea_en pass_en preset thin_en ready | the sequencer, run in ngspice d_cosim |

The cells are SPICE subcircuits under netlist/, one block a file. annexrail_div.spice and annexrail_clamp.spice are typed
out by netlist/gen_div.py and netlist/gen_clamp.py (`make netlists`).
annexrail_ea and annexrail_div are also drawn, by the Magic scripts in layout/, and every bench that includes them
simulates their extracted netlists (capacitance only).
The benches are plain ngspice decks under benches/. Their conventions: VIN through 1 ohm and 2 nH, VREF through
1 kohm, a 10 uA IBIAS with 10 Mohm and 1 pF (to ground, or to VIN at the crossing corners), the SRAM load as a current sink in parallel with 200 pF, and a 10 MHz
clock with 2 ns edges. The whole-circuit benches (func, powerup, wake, wake_ready, wake_offsets, standby_entry) run the sequencer in d_cosim, and its outputs reach the
regulator through dac bridges and sky130_fd_sc_hd__buf_2 buffers supplied from VIN.

## Repository

| folder | contents |
|---|---|
| netlist/ | cells and the top level |
| benches/ | sign-off benches, with shared supplies and measurements in benches/include/ |
| rtl/ | sequencer, d_cosim wrapper and its make rules, and the sequencer's Icarus benches in rtl/tb/ |
| flow/ | the sequencer's configuration, SDC and scripts for the stock ORFS flow on sky130hd, and its command bench |
| signoff/ | configurations, the locked limits copy, the list of open items, and the cells, benches and crossing corners that the configurations share in signoff/common/ |
| layout/ | Magic scripts of the drawn cells and their make rules |
| crossings/ | the configuration and script of the crossing corners |
| model/ | the real-number model, its block decks and parameter extraction, and its DC bench |
| tests/ | the project's own tests, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, and the scripts of the plots and the area estimate |
