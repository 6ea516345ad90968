Design review
=============

The plan was reviewed before any circuit was drawn, by calculation from the kit's model files. Each finding
below gives the failing case that was shown, how bad it was, what changed and what covers it now. Two later cases
(C1, C2) came from a second reading of the plan and the specification and are kept in the same table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - ss_cold, 20 uA, wake from 0.8 V. The thin segment holds the rail near 1.185 V, so the amplifier sees only
       7.5 mV at FB and moves the gate at about 0.2 V/us. The gate is still 0.7 V short when THIN_EN falls and the
       rail sags under 1.164 V (t_wake 1.9 to 3 us).
     - blocks wake_time
     - A PREP cycle, and a gate preset clamp in annexrail_pass (a pfet_g5v0d10v5 replica at about 5 uA and a
       follower that pulls G down to it) from PREP on; it stays on in ACTIVE (see C2). The thin stop sits at
       1.173 V, below the amplifier's target, and the amplifier runs at three times its bias in PREP and WAKE.
     - wake bench at every corner and both loads; it prints V(G) at THIN_EN's fall (vg_thin_off) and how long the
       thin driver had been off before THIN_EN fell (handover_ns)
   * - R2
     - SLEEP just after a clock edge with WAKE_CYCLES 0 to 5. Synchronizer and state register take up to 300 ns and
       a count under 3 drops the thin segment before the rail reaches 1.164 V.
     - risks wake_time
     - 300 ns in the budget. WAKE lasts max(WAKE_CYCLES, N_MIN) with N_MIN = 6, enforced in rtl/annexrail_seq.sv.
     - wake bench (SLEEP falls 3 ns after a rising clock edge); a run at WAKE_CYCLES = 0 at tt is recorded in
       the note "Wake-up with WAKE_CYCLES = 0"; the sequencer's own bench sweeps WAKE_CYCLES from 0 to 15 against
       the model with N_MIN = 6 and N_DRAIN = 10 as its own constants (row seq_bench, 0 failed checks in the CI
       run); fault_rtl_n_min lowers N_MIN to 4 and the seq bench then reads 71 failed checks (``signoff sim`` of
       the seq bench at tt on a patched copy)
   * - R3
     - ff_hot, retention at 1.0 V, thin current 1 mA into 289 pF. The stop comparator's bias would start with the
       thin drive and the rail could pass 1.26 V before it decides.
     - risks wake_overshoot
     - IB_WAKE is switched on in PREP, one cycle ahead of THIN_EN. It follows PRESET rather than EA_EN, so the
       comparator is idle in ACTIVE (see the note on the wake comparator's active current).
     - wake bench at ff_hot (vout_peak)
   * - R4
     - ff_hot at 20 uA against ss_cold at 0 uA with a sub-microamp follower current. Load and temperature move the
       follower's VGS by more than the 200 mV window.
     - blocks retention
     - A 2 uA bleed, a native follower with a matched native unit in its bias stack so that their temperature
       coefficients cancel, and a stack diode near its zero-TC point. The 1 uA standby stretch row is missed on
       purpose.
     - retention bench at every corner, 0 and 20 uA; the same bench at the six crossing corners in the sweep
       outside CI (crossings note)
   * - R5
     - ff_hot, 0.1 mA, UGB 1.5 MHz. The output pole with the Miller term lies at 1.0 to 1.5 MHz, so two poles and the
       divider pole leave 34 to 40 degrees.
     - blocks phase_margin
     - A res_high_po in series with Cc places a left-half-plane zero. The output MIM starts at 20 pF. A feed-forward
       MIM across the divider's top leg was added later, see the loop note.
     - loop bench at 0.1 and 2 mA at every corner
   * - R6
     - Retention at 0 uA read 40 us after the clamp takes over reads 15 to 23 mV low, because the rail is still
       settling.
     - risks retention (false pass)
     - The retention bench holds static controls and runs for 150 us.
     - retention bench prints vret_v with its change over the last 10 us (drift_10us_mv)
   * - R7
     - The divider fault "top leg one unit short" moves VOUT by 7.6 mV, inside the 24 mV rows, so no row would
       catch it.
     - blocks the faults check
     - The planted fault removes eight units from the top leg, in the layout script and the generator together
       (VOUT 1.091 V, see D9).
     - fault_divider_row, caught by model_vout at 1.090 V in the CI run
   * - R8
     - ACTIVE to STANDBY at 0 uA. Only the bleed discharges the rail, so it stays above 1.0 V for about 120 us with
       0.5 uA.
     - minor
     - The 2 uA bleed brings this to about 30 us, which the datasheet will state.
     - standby_entry bench, which prints the time into the window (t_window_us) at every corner, 0 and 20 uA
   * - C1
     - With WAKE_CYCLES = 8, READY rises up to 1.2 us after SLEEP falls, after the 1 us of the wake row, and no bench
       starts the full load at READY from the standby current. Held: the wake_ready bench read READY at 1.199 us.
     - risks the first active access
     - READY is the permission for the active load. The benches' default WAKE_CYCLES is 6, the floor N_MIN, so
       READY rises within 1 us; the hand-over still ends inside WAKE at every corner. The 2 mA/us ramp from READY
       dips the rail by 12 to 52 mV, well short of the 180 mV estimated, because the clamp and the boosted
       amplifier leave the gate near the load's level.
     - rows ready_time and ready_undershoot of the project's configuration (wake_ready bench, every corner,
       0 and 20 uA); note "READY after the promised microsecond"
   * - C2
     - A thin stop at the top of its window with an amplifier target at the bottom of its own leaves the gate at
       the preset ceiling, so the rail sags after THIN_EN falls. Held: t_wake 1.79 us at ss_cold, 20 uA. The
       comparator's offset sigma was also 6.25 mV, not the 2 mV of the plan.
     - blocks wake_time on some chips
     - A larger, faster stop comparator (sigma 1.47 mV), the stop lowered to 1.173 V (FBW at 45 of 88 units), the
       preset clamp kept on in ACTIVE, and a boost of the amplifier's bias in PREP and WAKE, released over 0.5 us.
     - rows thin_offset, wake_offset_time and wake_offset_overshoot (wake_offsets bench: offsets of 7.5 and 4.5 mV,
       3 sigma of the two offset rows' bars, every pairing of signs, every corner, 0 and 20 uA); notes "Thin stop
       comparator offset four times the plan's", "Thin stop above the amplifier's target", "Gate parked at VIN
       after a wake-up overshoot" and "Slow hand-over from a low stop, and the kick of the amplifier boost"

One finding was rejected. It claimed that the divider's share of the error budget was misstated by a factor of two.
VOUT is VREF (1 + R1/R2), so a ratio error moves VOUT by 0.6 V times that error, and a 0.17 % ratio sigma gives
3.06 mV at 3 sigma as planned. Its point about the contact heads' mismatch was taken, and the units are 1.41 um wide.

Review of the first landing
---------------------------

The landed netlists were read again, with the CI run's decks rerun at more saved nodes, after the first landing.
The cases below were seen in those runs (schematic) or worked out from them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - wake bench, ff_hot, 0 uA. After READY the rail climbs from 1.205 V to 1.228 V and is still at 1.222 V 5 us
       later, with FB 11 mV above VREF and G on the preset ceiling. At ff_hot the ceiling carries more than the
       divider draws.
     - blocks light-load accuracy in normal use
     - An active bleed of about 9 uA in annexrail_pass, on with PASS_EN from PREP on. A bleed switched on at the
       end of WAKE stepped the rail back under 1.164 V at ss_cold with offsets (t_wake 1.34 us), and one that
       followed the boost's release came on too late at ff_hot.
     - rows light_load_high and light_load_low (wake bench, every corner, 0 and 20 uA); note "Light load in
       ACTIVE, and the active bleed"
   * - D2
     - wake bench, ss_cold, 20 uA. The thin driver fires several times inside WAKE while G creeps from the ceiling
       near 0.8 V to its load level near 0.62 V, and its last firing ends 17 ns before THIN_EN falls. With the
       divider extracted, six or seven firings at every corner and wake_offset_time 1.21 us.
     - risks a hand-over cut by THIN_EN
     - A 14 uA sink in annexrail_wake, mirrored from its bias, pulls the pass gate down while the thin driver
       fires, so the thick device takes over within a few firings. Five attempts on the amplifier's side (more
       bleed, stronger boost, lower ceilings) are recorded; a lower ceiling breaks light load at ff_hot.
     - rows handover (wake, at least 100 ns, met) and handover_offsets (wake_offsets, above 0). The latter read
       -0.12 ns in one pairing of offsets until the stop comparator got 2.5 mV of hysteresis, and is now met;
       the wake decks print thin_firings; note "Hand-over at the slow, cold corner"
   * - D3
     - READY read 0.9998 us against the 1 us row, so a clock 2 % slow (102 ns) would read 1.0195 us. The bench
       hid it, because SLEEP fell at a fixed 2.003 us, which is the worst phase only for a 100 ns clock.
     - risks the first active access
     - The state, count and control flops act as the synchronizer's second stage, so PREP begins a cycle sooner
       and N_MIN stays at 6. SLEEP falls 3 ns after the 21st rising edge at any clock period.
     - rows ready_time and ready_undershoot at clock periods of 100 and 102 ns (wake_ready bench, every corner,
       0 and 20 uA), worst 0.9177 us; note "READY with a slow clock"
   * - D4
     - The boost release in annexrail_bias used a 0.5 Mohm res_xhigh_po, which in ngspice loses its temperature
       coefficient, is slow, and can settle into a false operating point.
     - risks every wake figure (false result)
     - A 0.7 uA NMOS sink mirrored from IBIAS ramps BOOST down over 0.68 to 1.0 us.
     - wake and wake_offsets benches; release times in the note "Boost release without res_xhigh_po"
   * - D5
     - The amplifier's lowest gate voltage with 60 dB of gain was never measured, and earlier block work read
       0.38 V against the 0.3 V that the slow corner needs. The gate pull-up's leakage also cut the gain at ff_hot.
     - risks full load at ss_cold on some chips
     - Gate pull-up and amplifier off switch at L=0.5. Three attempts on the output stage either lost phase
       margin and the wake peak (weakly inverted, large sinks) or gain (same-area sinks).
     - ea_swing bench and row (at most 0.32 V), open at 0.456 V (ff_hot, amplifier extracted); note "Amplifier
       swing at the pass gate"
   * - D6
     - The clamp's mismatch sigma is about 9 mV and the window top is 0.972 V at ff_hot with no load, so 3 sigma
       reaches the 1.0 V limit.
     - risks retention on some chips
     - None so far. The clamp has since gained its trim loop; the row's figures, extracted, are in the project
       overview's results table, typed out from the CI run. The crossing sweep, run before the trim loop, read
       0.8308 to 0.9956 V.
     - row retention_mismatch (retention bench, 30 samples, 3 sigma, every corner, 0 and 20 uA)
   * - D7
     - benches/loop.sp carries its own copy of the top level's wiring, and no test compared it with the top.
       The measure tests wrote their decks into tests/cases/.
     - risks a loop figure of a circuit that is not the product
     - tests/test_netlists.py compares the loop bench's blocks with netlist/annexrail.spice after the bench's
       ties; the measure tests run their decks under pytest's tmp_path.
     - make unit
   * - D8
     - ACTIVE at 2 mA, SLEEP rises and the load stops over 1 us. READY and PASS_EN fell on the same edge with the
       load still on, and the rail fell to 0.317 V at tt, under 0.8 V for 0.95 us.
     - data loss
     - A DRAIN state of 10 cycles. READY falls first, PASS_EN at the end of the drain, and SLEEP falling during the
       drain returns to ACTIVE. The project overview gives the protocol (section "Entering standby").
     - rows entry_low and entry_high (standby_entry bench, every corner, 0 and 20 uA), worst 0.861 V (ss_cold,
       20 uA) and 1.2587 V (ff_hot, 0 uA); note "Standby entry with the load still on"
   * - D9
     - Once the divider is drawn, the benches simulate the extraction of its layout script, and the generator only
       gives LVS its reference. The divider-row fault patched into the generator alone changes no figure, and
       patched into the layout alone it breaks LVS, which is no catch of the model's row. The expected rail of
       that fault (1.119 V in R7) was worked out for the plan's string of 118 units.
     - a planted fault that would miss
     - One patch removes eight units from both the layout script and the generator, and the fault's build makes
       both again, so LVS still matches. With 80 units and FB at unit 44 the rail is 0.6 V x 80 / 44 = 1.091 V.
       The model bench read vout_1ma = 1.0902 V at tt with the patch (schematic blocks, divider extracted).
     - fault_divider_row, aimed at model_vout; note "Divider row fault"
   * - D10
     - The sequencer's bench runs the real-number model. Parameters typed into that bench would not come from
       block runs at the bench's corner.
     - breaks the rule that the model's parameters come from block simulations
     - The seq bench runs the model's block decks itself at tt before the logic benches, and shares no result
       with the model bench.
     - seq bench (rows seq_bench and seq_reset)

Review of the release
---------------------

With every binding row met on the extracted amplifier and divider, the loop, step, release and supply cases were
run at loads that the rows do not reach, and the figures of the project overview and the datasheet were compared
with the sign-off report. That comparison missed several figures, which the next review found (F8). The plan for
the next work was then read against the recorded figures (E9 to E13).
Figures in the Fix column come from `signoff sim` runs while designing; the CI figures are in the project
overview's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - loop bench in ACTIVE at 0 and 20 uA: 40.4 deg at ss_cold and 42.7 deg at tt with no load, 43.9 deg at
       ff_hot with 20 uA. The output pole falls below the crossover; the binding row runs only at 0.1 and 2 mA.
     - unstable in normal use
     - The amplifier's bias follows the pass current (3 uA base, a 1/1000 replica of the pass device adds to it),
       and a 3.6 pF feed-forward capacitor in annexrail_cc joins the divider's own in ACTIVE and DRAIN. Quiescent
       current at 0.1 mA fell from 74.7 to about 43 uA. Note "Loop at light load".
     - row phase_margin_light (loop bench, 0 and 20 uA, every corner); the crossing configuration's row
   * - E2
     - release bench, 2 mA to 0 in 1 us: 1.2662 V at ff_hot, then 1.2103 V for good, with G on the preset
       ceiling and the amplifier's gain gone there.
     - overshoot out of limit
     - The ceiling rises by about 100 mV in ACTIVE (note "Gate ceiling in ACTIVE"), and an overshoot detector on
       a divider tap one unit below FB boosts the amplifier's bias (note "Overshoot detector").
     - rows release_peak, release_mismatch, vout_noload (now vout_noload_low and vout_noload_high, F3); release bench
   * - E3
     - rtl/tb read N_MIN and N_DRAIN from the design, so N_MIN = 4 and N_DRAIN = 3 passed with no failure.
     - check that can't fail
     - The bench keeps 6 and 10 as its own constants.
     - fault_rtl_n_min, caught by seq_bench
   * - E4
     - wake_measures took the last upward crossing of 1.164 V, so a rail that crossed and sagged for good read a
       passing t_wake_us.
     - figure that can't fail
     - t_wake_us reads 1000 when VOUT falls below 1.164 V after that crossing. Note "Wake time from a rail that
       crosses and sags".
     - measurement tests with sagging and staying rails; wake and wake_offsets
   * - E5
     - crossings/run.sh ended each run with ``|| true`` and kept only the lines it grepped; the crossings note
       claimed every row while six benches ran.
     - record claims more than was run
     - The script counts every figure it expects and fails on a missing one; the note names the rows that ran.
       Three crossing corners run in CI.
     - configuration annexrail_crossings; crossings/check.py and its tests
   * - E6
     - stale labels: ready_time called schematic, standby current credited to the iq bench, the entry peak given
       at 20 uA, ea_swing called extracted, an old area for annexrail_wake; notes saying "by hand".
     - wrong records
     - Each corrected, naming its run.
     - reading
   * - E7
     - The model settled the rail to the clamp's level with the clamp's time constant when PASS_EN fell; the
       transistors fall through the load and the bleed.
     - model wrong in standby entry
     - The model's clamp only sources. Note "Standby entry in the real-number model".
     - row model_entry (within 20 % at 20 uA, every corner)
   * - E8
     - standby_current 4.51 uA against 1 uA, with no design that could reach it.
     - stretch row without a design
     - A nanoamp trim loop on the stack-biased follower, a 0.26 uA bleed and a leakage bleed. Three attempts are
       recorded in note "Standby current and the clamp's trim loop"; the row stays missed near 1.95 uA.
     - standby_current (stretch), retention, retention_mismatch
   * - E9
     - A loop that alone set the clamp's gate could not catch the rail at standby entry (90 mV/us at 20 uA).
     - data loss on a new path
     - The loop only trims the stack's level and is held at its largest-load end while PASS_EN is high.
     - rows entry_low and entry_high; retention bench reads after 348 us and prints its drift
   * - E10
     - Removing the ceiling in ACTIVE once let G reach 1.55 V after a wake overshoot and the rail sag to 1.159 V.
     - old failure brought back
     - The ceiling stays on with PASS_EN and is raised, not removed.
     - rows light_load_offsets_low and wake_offset_time
   * - E11
     - A detector trip 15 to 20 mV above 1.2 V with a comparator's offset fires in steady regulation on some
       parts.
     - oscillation on some parts
     - Trip at 1.228 V from its own divider tap. The detector's low 3 sigma still reaches the highest no-load
       level at ff_hot, and the boost's kick then makes the rail ring; see note "Overshoot detector".
     - rows release_offsets and release_offsets_level (now release_offsets_low and release_offsets_high, F3) with both offsets in every sign pairing
   * - E12
     - The kit's MIM generator draws at most 30 x 30 um, but XCC is typed 45 x 45 um and the output array
       50 x 50 um, so drawn as typed they would fail LVS.
     - fault and drawing would fail
     - The new feed-forward units are typed at 30 x 30 um. XCC and the output array are retyped when annexrail_cc
       and annexrail_cout are drawn.
     - open items annexrail_cc and annexrail_cout in signoff/pending
   * - E13
     - The 0.9 uA standby budget left out the amplifier's keep-alive and the preset replica.
     - budget that didn't add up
     - Budget redone with the parts measured; see note "Standby current and the clamp's trim loop".
     - standby_current (stretch)

Review of the light-load work
-----------------------------

The load-following bias, the overshoot detector and the clamp's trim loop were read in their netlists and benches.
The amplifier with the pass block was swept up and down with the rail held, the iq case was run with the
amplifier's and the detector's offsets, the wake was run with VREF saved, and the figures of the project overview,
the datasheet, the notes and the open items were compared with the CI run of the landed design. F1 to F10 are the
findings; G1 to G5 came from a reading of the plan for the work that answers them. Rows and benches named in the
last column that the circuit work adds are marked as such; until then the case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ff_hot, amplifier +7.5 mV, detector -4.5 mV: OVER stays high in steady regulation and the boost stays on.
       The supply current less the load read 186.6 uA at 0.1 mA and 208.9 uA at 2 mA in a copy of the iq deck.
     - power budget broken on some parts
     - Circuit work on the light-load loop: no static condition may hold a boost on, and any trip is set from its
       mean and 3 sigma at every corner.
     - rows idle_after_noload, idle_after_release and idle_after_offsets (supply current less load over the last
       2 us of dc_noload, release and release_offsets, every corner); idle_after_offsets stands in
       signoff/pending until the loop work. The loop work adds iq_mismatch.
   * - F2
     - With the rail held and FB swept up and then down at tt, G differs by 0.427 V between the sweeps: the
       1/1000 sense replica closes a regenerative loop through the amplifier's bias. The ea_swing sweep needed
       gmin stepping at most of its points, ran 25 minutes and read the fold.
     - regenerative inner loop
     - ea_swing feeds IA from a fixed current, the replica's current at 2 mA found by the deck in a first run at
       its corner, and runs in seconds. The replica itself is mended by the loop work.
     - ea_swing bench and row; the loop work adds a fold bench
   * - F3
     - release_offsets_level and the no-load level averaged VOUT over 2 us, so a rail ringing between 1.20 and
       1.23 V passed; the release's time back inside the window, the no-load drift and one false operating point
       of the no-load bench were judged by no row.
     - rows that could not fail
     - The lowest and the highest VOUT over each window, the time from the release edge's end until the rail is
       back inside 1.176 to 1.224 V for good, and the drift are rows. The no-load bench starts every sample from a
       defined state.
     - rows release_offsets_low, release_offsets_high, vout_noload_low, vout_noload_high, release_settle,
       release_offsets_settle and vout_noload_drift (every sample); measurement tests of release_measures
   * - F4
     - phase_margin_light read 45.8 deg at tt with no load and 42.3 deg at ss_hot_lv before the pass block's
       wiring is drawn.
     - no headroom for the drawing
     - Circuit work on the light-load loop: 50 deg on the schematic at the three corners, 45 deg at the crossing
       corners.
     - phase_margin_light and the crossing configuration; stands in signoff/pending at ss_hot_lv
   * - F5
     - The wake moves the VREF pin by up to +33.4 / -22.7 mV at ff_hot through the benches' 1 kohm.
     - shared reference disturbed
     - Circuit work on the reference and the stop comparator.
     - the reference work adds vref_kick
   * - F6
     - Standby entry with no load at tt and ss_cold: the rail is still near 1.2 V at the end of the bench's
       37.5 us after SLEEP, and entry_low and entry_high pass on a rail that never entered the window.
     - standby not reached
     - Circuit work on standby entry: a sink bounded in time.
     - the standby work adds entry_time; until then the datasheet states the entry time as run
   * - F7
     - The offset benches carry 4.5 mV for the stop comparator, three times its 1.5 mV bar, while its measured
       sigma is 1.70 mV.
     - offsets understated
     - Circuit work on the stop comparator: meet the bar with a larger pair, and carry three times the larger of
       bar and measured sigma.
     - thin_offset (stands in signoff/pending), wake_offsets
   * - F8
     - The datasheet's output error, model agreement, error budget and load regulation, the crossings note's CI
       table and several pending reasons did not match the CI run; the quiescent current by block came from a
       deck that was not committed.
     - figures that drift
     - doc/results.py types the results tables of the project overview, the crossings note's CI table and the
       datasheet's electrical table and error budget out of the run's values.csv, report.json and run logs. The
       iq bench splits the quiescent current with a 0 V source in every block's VIN and VOUT pin.
     - CI runs ``doc/results.py --check`` after the sign-off and fails on a difference in the printed digits;
       tests/test_results.py
   * - F9
     - "can't parse" in every psrr log, "singular matrix: check node thinlag" about 200 times across the wake
       runs, a swing measure that took the first gain crossing, and light_load_measures with no known-answer
       test. The sign-off passed those runs.
     - warnings that pass
     - The psrr bench measures in a control block, the hand-over probe has no algebraic loop, the swing measure
       asks for 60 dB over a run of points, and both measures have known-answer tests. benches/scan_logs.py fails
       on either phrase in any run log of the CI run.
     - measurement tests; the log scan in ``make test``; the 'tool:' row in signoff/pending
   * - F10
     - With the amplifier idling at a third of its old bias, a supply step of 0.36 V in 1 us at 0.1 mA moves the
       rail by 51 to 55 mV.
     - slow at light load
     - Circuit work on the light-load loop: a dynamic bias that answers the amplifier's imbalance both ways.
     - the loop work adds line_step
   * - G1
     - At tt with no load the held trim leaves the follower near 1.1 V, so a sink with a knee above 1.0 V leaves
       the rail above the window or fights the follower in steady standby.
     - fix that cannot reach its row
     - A sink bounded in time by the sequencer, with the trim's hold released over the same window.
     - the standby work's entry_time and model_entry at 0 and 20 uA
   * - G2
     - An offset source in series with VREF is nulled by the loop, so a bias keyed to the pair's imbalance would
       read its idle current whatever the design.
     - row that cannot fail
     - The loop work judges the quiescent current with the kit's mismatch, and the rail's ripple at light load.
     - the loop work adds iq_mismatch and ripple; vout_noload_drift and idle_after_noload already run every
       mismatch sample
   * - G3
     - Rows on the overshoot detector's idle output and trip, and offsets carried at 3 sigma of the measured
       spread, were planned in the checks work, while the loop work may remove the detector and the reference
       work resizes the stop pair.
     - contradictory work
     - The checks work judges the supply current at the end of every steady run, whatever boosts it. The
       detector's rows go with the loop work and the offsets with the stop pair.
     - idle_after_noload, idle_after_release, idle_after_offsets
   * - G4
     - vref_kick judged at the pin alone would pass a series resistor while the node behind it moves; the stop
       pair's steering puts some 0.1 to 0.2 pC on VREF at each firing.
     - row met at the wrong node
     - The reference work judges the pin and every internal node that carries the reference.
     - the reference work's vref_kick
   * - G5
     - One piece of work held five circuit changes, four new rows and attempts on five open rows, with a
       31.6 minute sign-off run.
     - work too large to land
     - Four landings in order: checks and figures, the loop, the reference and stop comparator, standby.
     - one landing each
   * - H1
     - ff, 1.62 V, 85 C: the detector's first stage barely cleared its second stage's trip; OVER toggled.
     - binding rows missed
     - W/L-1 loads, a matched second stage, a wider tail.
     - ff_hot_lv in CI crossings; psrr_10k, dc_steady rows
   * - H2
     - Soon after power-up, with the rail still far below the retention window, a first wake overshot 1.26 V
       and an entry soon after it fell below 0.8 V.
     - power-up timing missing
     - A stated wait, which func keeps.
     - powerup_wake_time, powerup_overshoot, powerup_inrush
   * - H3
     - The documents left out that a step from no load undershoots further, that a fast step of the standby
       draw leaves the window, and that IBIAS must stay on in standby.
     - conditions missing
     - Stated in both documents.
     - not run
