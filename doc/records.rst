Long supply ramps
=================

The output must stay within 50 mV of 0.8 of the 5 V rail while either supply ramps, in any order, wherever that
rail is above 3 V, and no switch gate may float. The ramps testbench of the sign-off configuration checks this
with 2 us ramps, which keeps its 20 runs within the CPU budget of CI. The same checks are run here with 100 us
ramps, which are closer to a regulator's soft start, as records outside CI.

Testbench
---------

tb/ramps_long.spice is the ramps testbench with slower edges. It contains the analog top with the drawn stage as
extracted, the sequencer under d_cosim and the CMUT load, and prints the same three figures. One order of supplies
is run each time, chosen by ramp_order.

==========  ========  ==========  ==========================
ramp_order  Up first  Down first  pd
==========  ========  ==========  ==========================
1           vdd5      vdd18       low, 80 MHz clock running
2           vdd18     vdd5        low, 80 MHz clock running
3           vdd5      vdd5        high, clock stopped
4           vdd18     vdd18       high, clock stopped
==========  ========  ==========  ==========================

The first rail starts to rise at 0.5 us and the second 1 us after the first has arrived. Both stay up for 2 us,
then they fall in the order of the table with the same 1 us gap, and the run ends 2 us after the last rail is down,
at 405.5 us. Each ramp is linear over 100 us (the parameter ramp).

The transient step is capped at 1 ns instead of the 200 ps of the 2 us testbench. The clock edges still force
steps of a few hundred picoseconds in every order, and a fast move of the output is resolved by the
truncation-error control.

==================  =====  =====================================================================================
Figure              Limit  Measured
==================  =====  =====================================================================================
hold_error_mv       50 mV  largest distance of outa - outb from 0.8 of vdd5 while vdd5 is above 3 V
gate_error_pct      10 %   largest distance of a switch gate from its park rail, as a share of vdd5 above 3 V
vdd18_off_ua        1 uA   mean vdd18 current while vdd5 is below 0.5 V and vdd18 is up (orders 2 to 4)
==================  =====  =====================================================================================

Configuration
-------------

tb/records.toml is a configuration of kind models outside signoff/, so CI does not run it. It lists the same cells
and schematics as the sign-off configuration and carries the stage's layout key, so every run simulates the
extracted stage. Its rows hold the three figures to the limits of the locked ramp rows, and signoff prints met or
missed for each. The corners are ss_cold and ff_hot of the locked limits.

=======  =======  ===========  ========  ==========  ========
Corner   Process  Temperature  vdd (V)   vdd18 (V)   Passives
=======  =======  ===========  ========  ==========  ========
ss_cold  ss       0 C          4.5       1.62        high
ff_hot   ff       70 C         5.5       1.98        low
=======  =======  ===========  ========  ==========  ========

``make ramps-long`` runs every order at both corners::

    signoff sim tb/records.toml ramps_long --out build/ramps_long -j 2

A single record is run with ``--corner`` and ``--at``, for example::

    signoff sim tb/records.toml ramps_long --corner ss_cold --at ramp_order=1 --out build/records/ss_cold_1 -j 1

A run takes 32 to 45 minutes of CPU time, so the bench allows 120 minutes before signoff stops it. All eight
runs at ``-j 2`` take about three hours.

Results
-------

The records below were run with ``--corner`` and ``--at`` as shown above, one order and corner a run, on 2026-12-22, with the
stage extracted from the GDS built from layout/stage.py in the working tree. CPU time is the user time of the whole
``signoff sim`` command, of which the stage's extraction takes under 2 s. The first three runs took about 1,039,000 time points each.
signoff's status line reads "on the schematic" because the level shifters, gate driver and hold detector are
schematics, as in the sign-off configuration.

==========  =======  ===================  ====================  ==================  ============  ======
ramp_order  Corner   hold_error_mv (mV)   gate_error_pct (%)    vdd18_off_ua (uA)   CPU time (s)  Result
==========  =======  ===================  ====================  ==================  ============  ======
1           ss_cold  0.0950               0.000223              not in this order   2,329         met
2           ss_cold  0.0950               0.000223              0.00356             2,566         met
3           ss_cold  0.0950               0.000223              0.00619             1,922         met
4           ss_cold  0.0950               0.000223              0.00092             2,217         met
1           ff_hot   0.1453               0.000303              not in this order   2,599         met
2           ff_hot   0.1209               0.000303              0.00638             2,648         met
3           ff_hot   0.1453               0.000303              0.02149             2,221         met
4           ff_hot   0.1209               0.000303              0.00157             2,205         met
==========  =======  ===================  ====================  ==================  ============  ======

The hold error is largest where the 5 V rail passes 3 V on its way down, and it is about 40 to 60 times smaller
than on the 2 us ramps of the sign-off testbench (4.8 to 6.1 mV), since the output follows a slow rail closely.
No record failed. Orders 1 and 3 at ss_cold and order 2 at ff_hot were run one at a time, and the other five
together, five runs in parallel on the 8-core machine. The clock is stopped in orders 3 and 4 by a pulse source of
zero amplitude, whose corners still limit the step, so those orders take about as long as the others.
