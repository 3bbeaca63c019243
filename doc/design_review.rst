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
     - Not built yet. The model, its 4-5-4 no-load gate-charge test and the model bench are pending.
   * - Four supply orders in one ramps run with the 80 MHz clock under d_cosim took 24 to 48 minutes a run.
     - risks the ramp rows and the CI target
     - One order a run (ramp_order 1 to 4), 2 us ramps, clock stopped while pd is high.
     - The ramps bench. Its CPU time at tt is in the bench table of the README.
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
     - The handover bench prints deadtime_ns by that rule for the locked row no_overlap. The planted
       non-overlap fault is pending.
   * - In 5-to-4 the discharge returns through N0, so outb dips below ground and N0's Vgs can pass 5.5 V.
     - risks the gate rating and the drain junction
     - N0 is sized against P4 so that the dip stays within 0.3 V.
     - The transitions bench prints the excursions, held by the rows outa_excursion and outb_excursion at every
       corner, and each switch's peak gate drive (vgs_max_p5 to vgs_max_n0).
   * - The binding rows are set on the extracted core, but the plan meets them on the schematic, and the drawn
       stage's own configuration could not repeat them within its CPU budget. Drawn gates, straps and drains add
       about 1.65 pC to the 3-to-5 charge at ff.
     - risks every binding row once drawn
     - Once the stage is drawn, its layout key goes into the models configuration, so every binding row there is
       simulated with the extracted stage inside the analog top, at the same limits, corners and samples. The
       stage's analog configuration keeps one row of its own. Until then the schematic keeps more than the
       1.65 pC of margin at ff (79.8 pC worst, at ff_hot with mismatch, in the first whole signoff run of
       2026-12-22).
     - Not built yet. The layout of the stage and the binding rows on the extracted core are pending.
