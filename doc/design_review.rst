Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked cases by hand from the
requirements, the plan and the kit's model cards, and simulated nothing. A second review of the plan added the last
row. Each row names the run or test that covers it. Where that run or test does not exist yet, the row says so and
the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model drew gate charge as C_g d(s V)/dt, which sums to zero over the closed N sequence, so its energy
       came out about 43% low at every corner.
     - blocks model_energy
     - Each gate becomes an internal node with C_g to vss, charged from vdd5 and discharged to vss through smooth
       driver conductances.
     - tests/test_model.py runs the compiled model through 4-5-4 with no load and requires (C_gP4 + C_gP5) V
       from vdd5. The model bench prints energy_error_pct at five corners for the row model_energy (Verilog-A
       model).
   * - Four supply orders in one ramps run with the 80 MHz clock under d_cosim took 24 to 48 minutes a run.
     - risks the ramp rows and the CI target
     - One order a run (ramp_order 1 to 4), 2 us ramps, clock stopped while pd is high.
     - The ramps bench. Its CPU time at ss_cold is in the bench table of the README. The 100 us ramps are a make
       target (Long supply ramps).
   * - The 1.8 V input PMOS of the level shifter had its n-well on vdd5, so vdd18 up before vdd5 forward biased
       its source junction and back-powered vdd5.
     - blocks supply-order freedom
     - Every PMOS sourced from vdd18 has its n-well on vdd18 (level shifter input stage, hold detector ready18
       buffer).
     - The ramps bench prints vdd18_off_ua, held by the row vdd18_back_power in orders 2 to 4. The backpower
       bench opens the vdd5 source through 1 Mohm with vdd18 up and prints vdd5_float_mv, held by the row
       vdd5_not_back_powered. The level shifter's own bench runs at ss_cold with vdd18 at 1.62 V.
   * - In 5-to-3 one level shifter took its fast edge and the other its slow one. The 2.5 ns skew left one side
       open while the other moved, dragging the open terminal past a rail.
     - blocks transition_time, risks latch-up
     - Side B is taken from its shifter's complementary output, so both shifters launch 3-5 and 5-3 with the same
       edge, and the gate driver moves both sides on one edge.
     - The handover bench prints side_skew_ns, held by the row side_skew at 5 corners with 10 mismatch samples,
       and the terminal excursions, held by outa_excursion_handover and outb_excursion_handover.
   * - The dead-time rule judged each switch against its own rail, which failed a sound circuit and passed a
       real overlap in 5-to-4.
     - blocks no_overlap as written
     - A PMOS counts as on with its gate below vdd5 - 0.5 V and an NMOS with its gate above 0.5 V.
     - The handover bench prints deadtime_ns by that rule for the locked row no_overlap. The planted fault
       gatedrv_confirm_skipped makes P5 without confirmation and turns deadtime_ns negative on the dead-time
       bench (row deadtime_all_transitions).
   * - In 5-to-4 the discharge returns through N0, so outb dips below ground and N0's Vgs can pass 5.5 V.
     - risks the gate rating and the drain junction
     - N0 is sized against P4 so that the dip stays within 0.3 V.
     - The transitions bench prints the excursions, held by the rows outa_excursion and outb_excursion at every
       corner, and each switch's peak gate drive (vgs_max_p5 to vgs_max_n0).
   * - The binding rows are set on the extracted core, but the plan meets them on the schematic, and the drawn
       stage's own configuration could not repeat them within its CPU budget. Drawn gates, straps and drains add
       about 1.65 pC to the 3-to-5 charge at ff.
     - risks every binding row once drawn
     - The stage's layout key is in the models configuration, so every bench there simulates the extracted stage
       inside the analog top, at the same limits, corners and samples. The estimated wire loads of the gate nets,
       outa and outb have left the analog top. The stage's analog configuration keeps one row of its own.
     - Every row of signoff/coupledpulser.toml, and the stage's own configuration with drc, lvs and
       stage_transition_time.

Review of the first circuit
---------------------------

The first whole circuit was reviewed as netlists and waveforms, with a few short runs of its benches. A second
review of the plan and the next pieces of work followed, hunting faults at limits, mode changes and budgets.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Hold detector with 10 mismatch samples at ss_hot and ff_hot: release_v spread from 1.27 to 1.62 V, so a
       part at the lowest logic supply might never leave hold. The bias current spread from 23 to 144 nA.
     - blocks wake at low vdd18
     - The threshold is set by ratios of one long NMOS unit (sense stack, nbias diode and degeneration), so the
       loop current and mobility cancel. Mirror units are four long PMOS in series, and the loop gain is 0.4.
       Notes: Hold detector thresholds against mismatch, Hold detector loop gain.
     - Rows hold_release_level (at most 1.5 V), hold_release_floor (at least 1.25 V), hold_assert_level (at
       least 1.0 V), hold_hysteresis and hold_detector_current_mismatch, each with 10 samples at five corners.
   * - Dead time was measured in 4-3, 3-5, 5-3 and 3-4 only, and nothing held 4-5 and 5-4.
     - risks no_overlap
     - A short bench (tb/deadtime.spice, 25 ns holds) measures all eight handovers of the six transitions.
     - Row deadtime_all_transitions with 10 samples at five corners.
   * - Sleep current was judged without mismatch, while the hold detector alone reached 144 nA in one ff_hot
       sample.
     - risks sleep_current
     - None needed after the hold detector repair.
     - Row sleep_current_mismatch with 10 samples at ff_hot.
   * - ready18 rose at vdd5 = 3.0 to 3.6 V, well below the 5 V rail's 4.5 V minimum.
     - degrades power-up
     - The vdd5 level comparison of the hold detector is set near 3.8 V.
     - Row ready_level (at most 4.2 V) with 10 samples at five corners.
   * - The planned start-up fault could not fail hold_detector_startup, because park_v is reached through the
       passive kick path with the loop dead, and a failed measure voided the run.
     - blocks the start-up fault
     - The holddet bench prints loop_v5, the 5 V rail level at which the loop current reaches half its final
       value, and every figure has a sentinel instead of a measure that can fail.
     - Row hold_detector_loop with 10 samples at five corners, and the planted fault holddet_kick_open, which
       prints loop_v5 = 99 at every corner.
   * - A make path that skips its confirmation cannot move model_energy, since a short overlap costs a few pJ
       against 232 pJ.
     - blocks the model fault
     - The model fault draws extra energy at 5 V outside the fitted terms. The skipped confirmation is aimed at
       the dead-time row.
     - The planted fault lvlshift_cross_diode turns a level shifter's cross-coupled PMOS into a diode, which
       fails model_energy, and gatedrv_confirm_skipped fails deadtime_all_transitions.
   * - Sampled dead times, detector rows, the extracted stage, the model, the flow and five faults would take CI
       to 47 to 59 minutes.
     - risks the CI target
     - Every sampled row sits on a short bench. The handover bench runs 1.1 us instead of 2.3 us, and the dead
       times of all six transitions come from a 175 ns bench.
     - The CI time and each bench's share, recorded in the README after each landing.
   * - The crossings omitted slow and cold at 5.5 V with 1.62 V, the level shifter's weakest point.
     - risks wake and skew at a legal point
     - Added to the crossings.
     - The crossings runs (Crossing corners).
   * - Raising ready18 towards 4 V puts the slow corners near their own 4.5 V rail.
     - risks wake at the slow corners
     - Aimed at about 3.8 V.
     - Row ready_level, at most 4.2 V in every sample, and its spread stated in the datasheet.
   * - With the extracted stage and no estimated load on outa and outb, the channel charge of the last switch to
       break in 5-to-3 lifted the floating pair, and outa rose 293 mV above the 5 V rail at tt with mismatch and
       370 mV at ss_cold with the rail at 5.5 V.
     - risks the drain junctions
     - A 1 pF MOS capacitor from outb to v4 holds the pair without drawing charge from the 5 V rail, and the N1
       driver makes after P4. Note: Stage output excursion in both-side moves.
     - Rows outa_excursion, outb_excursion and their handover versions with 10 samples, and the crossings runs.
   * - The hold detector's bias loop had a start-up row but no stability run.
     - risks the hold detector
     - A 10 ns step of the 5 V rail between 4.5 and 5.5 V, each way. Note: Hold detector bias loop stability.
     - Rows hold_detector_settling (at most 50 us) and hold_detector_ringing (at most 0.1%) on the holddet_step
       bench at five corners.

Review of the specification as built
------------------------------------

The landed macro, with every row met and only the output stage drawn, was reviewed as netlists and waveforms with a
few short runs, together with the plan for drawing the other three blocks and for the four-level mode. The rows
below are those that the drawn blocks answer, and the faults met while drawing them. The review's findings on the
four-level mode, the stepped edges and the sequencer's clock gate are entered with those modes.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ready18 lets the sequencer run from vdd5 = 3.55 to 3.95 V, below the 4.5 V minimum, and the datasheet
       called transitions there not characterised.
     - low
     - Stated from a recorded run on the drawn blocks.
     - ``make partial-rail``: dead time with 10 samples at tt, ss_cold and ff_hot, and the transitions at ss_cold
       and ss_hot, with vdd5 at 3.5 V (Partial rail). The datasheet quotes it.
   * - The hold inverter conducted while the nanoampere release node crossed its input range, up to 145 uA and
       155 pC for 2.8 us at each release, several times longer than the hold edge.
     - medium
     - The first inverter after release is starved by one nbias unit on its pull-down, and two stages follow.
       Note: Hold detector crowbar at release.
     - The holddet bench prints crowbar_peak_ua, crowbar_pc and crowbar_us at the release and the assert edge,
       with a sentinel for a missing edge. Row hold_crowbar (at most 20 pC) with 10 samples at five corners.
   * - The hold detector's locked configuration had no slow corner with the rail at 5.5 V, where ready18 rose at
       4.15 V on the schematic, and its only row (supply current) cannot see wiring on the slow nodes.
     - risks the ready-level row
     - The locked corners include ss_cold_high_rail. On the drawn detector the ready level first rose to 4.32 V
       there. The last sense unit is half a unit and the good capacitor 9 fF. Note: Hold detector ready level on
       the drawn detector.
     - Rows holddet_ready_level and holddet_release_level in signoff/holddet.toml, 10 samples at its four corners,
       and the macro's rows ready_level and hold_release_level on the extracted detector.
   * - The locked rows of the three block configurations ask for 10 samples without naming corners, so signoff
       samples mismatch at tt alone.
     - risks the block rows
     - The locked rows name every corner of their configuration.
     - Rows lvlshift_rail_to_rail, gatedrv_no_overlap and holddet_current.
   * - The holddet benches read the bias loop current from a device of the detector by name, which an extracted
       netlist does not keep.
     - blocks the loop and stability rows once drawn
     - The benches read it from a probe unit of their own on the detector's pbias (a 0.42/20 PMOS drained at 0.6
       of the rail), whose current is the loop current times a fixed ratio.
     - Rows hold_detector_loop, hold_detector_settling and hold_detector_ringing, and the fault holddet_kick_open.
   * - The drawn level shifter carries about 9 fF of wiring on each latch node, and its fall delay doubled (2.2 ns
       at tt against 1.2 ns).
     - risks skew and wake
     - The two sides are drawn alike, so the delay moved but the skew stayed at 0.04 ns. Notes: Level shifter
       latch wiring, Level shifter input coupling.
     - Rows lvlshift_rail_to_rail and its corners row, and the macro's side_skew, wake_to_edge and dead-time
       rows on the extracted shifters.
   * - With the drawn gate driver (504 fF of wiring), the dead time roughly doubled, the on-going gates of the two
       sides split by up to 0.15 ns, the open pair drifted on the channel charge of the breaking switches, and
       outb dipped 402 mV below ground at ff_cold in both-side moves. The 3-to-5 charge rose to 82.16 pC against
       82.5 pC.
     - risks the excursion rows and blocks rail_charge_3to5
     - The feedback inverters are short (l 0.5 um) and twice as wide, since the drawn tracks now set most of the
       confirmation delay, and go_b's PMOS is wider to match go_a's pass gate. Notes: Gate driver feedback
       wiring, Gate driver timing in the macro.
     - Rows outb_excursion_handover, outa_excursion_handover, side_skew, rail_charge_3to5, no_overlap and
       deadtime_all_transitions on the extracted cells, and gatedrv_no_overlap.
   * - The datasheet stated the held level with vdd18 lost, the ready level, power-up, wake time and gate drive
       past 5.5 V beyond the conditions they hold under.
     - misleads an integrator
     - Each statement names its conditions.
     - Datasheet and Partial rail.
