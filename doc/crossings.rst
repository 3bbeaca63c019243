Crossing corners
================

Besides tt, the corners of the locked limits pair the slow process with the low supplies and high passives, and the
fast process with the high supplies and low passives. The ranges of the specification also allow the other pairings,
and a block can have its least margin at one of them. The level shifter is the clearest case, because its input
pair sees only vdd18 on its gates and must overcome cross-coupled PMOS that grow stronger with the 5 V rail.

Before the corners are closed, the shortest testbench of each block is run once at each crossing, without
mismatch. The crossings sit in their own configuration, tb/crossings.toml, which lies outside signoff/ so that CI
does not run it. It lists the same cells and schematics as the main configuration and holds no rows, so the
figures below are compared with the limits by reading them.

Corners
-------

vdd is the 5 V rail and vdd18 the logic supply.

=====================  =======  ===========  ========  ==========  ========
Corner                 Process  Temperature  vdd (V)   vdd18 (V)   Passives
=====================  =======  ===========  ========  ==========  ========
ss_cold_hi5            ss       0 C          5.5       1.62        high
ss_cold_hi5_hi18       ss       0 C          5.5       1.98        high
ff_hot_lo5             ff       70 C         4.5       1.62        low
ss_cold_passives_low   ss       0 C          4.5       1.62        low
ss_hot_passives_low    ss       70 C         4.5       1.62        low
ff_cold_passives_high  ff       0 C          5.5       1.98        high
ff_hot_passives_high   ff       70 C         5.5       1.98        high
=====================  =======  ===========  ========  ==========  ========

ss_cold_hi5 is the level shifter's weakest point. The passives corners keep the supplies of the locked slow and
fast corners and swap the resistor and capacitor models, which move the MIM capacitors of the hold detector. Both
temperatures are run there because the slow and fast locked corners are each run at 0 C and 70 C.

Running
-------

``make crossings`` runs ``signoff sim tb/crossings.toml BENCH --out build/crossings/BENCH -j 2`` for
lvlshift_unit, deadtime, stage_unit and holddet in turn, after emptying build/crossings. Each bench prints its
figures for every corner, and each run's deck and log stay under build/crossings/BENCH/spec.

Results
-------

These results predate the drawing of the level shifter, gate driver and hold detector. tb/crossings.toml now
carries the layout keys of all four cells, but ``make crossings`` has not been rerun on them, so the figures below
are of the schematics. The figures come from ``make crossings``, run on 2026-12-22 after the hold detector repair
and with the drawn stage extracted (the crossings configuration carries the stage's layout key, as the sign-off configuration does).
They are without mismatch. A block works at a crossing when every figure with a limit meets it.

Level shifter
~~~~~~~~~~~~~

Delays are from the input at half of vdd18 to the output at half of the 5 V rail, in ns. Skew is the larger
difference between like edges of out and outb (out rising against outb rising, and falling against falling).
Clamp is the time from the clamp input to out falling, in ns. The block's budget is 5 ns of delay.

=====================  ========  ========  =========  =========  =========  =====  =====
Corner                 out rise  out fall  outb rise  outb fall  Skew (ps)  Clamp  Works
=====================  ========  ========  =========  =========  =========  =====  =====
ss_cold_hi5            0.81      1.45      0.83       1.44       25         1.14   yes
ss_cold_hi5_hi18       0.55      1.14      0.55       1.16       26         1.19   yes
ff_hot_lo5             0.68      1.34      0.69       1.34       12         1.33   yes
ss_cold_passives_low   0.80      1.54      0.82       1.55       19         1.34   yes
ss_hot_passives_low    0.84      1.72      0.85       1.73       10         1.58   yes
ff_cold_passives_high  0.47      0.91      0.48       0.92       7          1.02   yes
ff_hot_passives_high   0.52      1.05      0.53       1.05       4          1.19   yes
=====================  ========  ========  =========  =========  =========  =====  =====

Dead time
~~~~~~~~~

deadtime_ns of each of the eight switch handovers, in ns. In 3-to-5 and 5-to-3, A is the PMOS pair of side A and B
the NMOS pair of side B. A dead time must be 0 ns or more, with each switch judged against the outer rail of its
side as in the locked no_overlap row.

=====================  ====  ====  ====  =====  =====  =====  =====  ====  =====
Corner                 4-5   5-4   4-3   3-5 A  3-5 B  5-3 A  5-3 B  3-4   Works
=====================  ====  ====  ====  =====  =====  =====  =====  ====  =====
ss_cold_hi5            0.73  0.69  0.55  0.74   0.80   0.71   0.94   0.64  yes
ss_cold_hi5_hi18       0.73  0.70  0.55  0.75   0.85   0.71   0.89   0.63  yes
ff_hot_lo5             0.88  0.84  0.69  0.90   1.03   0.85   1.12   0.79  yes
ss_cold_passives_low   0.89  0.84  0.69  0.89   0.99   0.85   1.09   0.77  yes
ss_hot_passives_low    1.05  1.00  0.82  1.06   1.19   1.01   1.29   0.91  yes
ff_cold_passives_high  0.63  0.58  0.48  0.65   0.76   0.59   0.81   0.56  yes
ff_hot_passives_high   0.74  0.67  0.57  0.74   0.90   0.70   0.95   0.64  yes
=====================  ====  ====  ====  =====  =====  =====  =====  ====  =====

Gate driver and stage
~~~~~~~~~~~~~~~~~~~~~

stage_unit runs the gate driver and the extracted stage alone into the element. Edge is the slowest of the six
transitions from 10 to 90% (at most 8 ns). Level is the worst settled error 200 ns after an edge (at most 15 mV).
Charge is the 5 V rail charge of 3-to-5 (at most 82.5 pC). Dead is the least of its eight dead times (0 ns or
more), and Skew the larger gap between the on-going gates of the two sides in 3-to-5 and 5-to-3 (at most 0.2 ns).
outa and outb are the excursions past the outer rails (at most 300 mV in the project's own rows), and Drive is the
largest gate-source voltage of any switch.

=====================  =========  ==========  ===========  =========  =========  =========  =========  =========  =====
Corner                 Edge (ns)  Level (mV)  Charge (pC)  Dead (ns)  Skew (ns)  outa (mV)  outb (mV)  Drive (V)  Works
=====================  =========  ==========  ===========  =========  =========  =========  =========  =========  =====
ss_cold_hi5            4.19       0.53        78.3         0.56       0.028      83         203        5.69       yes
ss_cold_hi5_hi18       4.19       0.53        78.3         0.56       0.028      83         203        5.69       yes
ff_hot_lo5             5.19       0.56        64.2         0.70       0.065      69         164        4.66       yes
ss_cold_passives_low   4.70       0.50        63.9         0.70       0.046      68         158        4.65       yes
ss_hot_passives_low    5.68       0.62        64.0         0.82       0.056      68         161        4.65       yes
ff_cold_passives_high  3.90       0.49        78.7         0.49       0.047      92         208        5.70       yes
ff_hot_passives_high   4.64       0.60        78.7         0.58       0.053      88         209        5.70       yes
=====================  =========  ==========  ===========  =========  =========  =========  =========  =========  =====

Hold detector
~~~~~~~~~~~~~

Absent and Present are the 5 V rail current with vdd18 absent and present (at most 500 nA). Park is the 5 V rail
level by which the gates are parked, for rail ramps of 1 us and 100 us with vdd18 absent (at most 3 V). Loop is the
5 V rail level at which the bias loop current reaches half its final value on the same ramps (at most 3 V). Release
and Assert are the vdd18 levels at which the hold is released (1.25 to 1.5 V) and asserted again (at least 1.0 V).
Ready is the 5 V rail level at which ready18 rises with vdd18 up (at most 4.2 V).

=====================  ===========  ============  =========  ===========  =========  ===========  =======  ======  =====  =====
Corner                 Absent (nA)  Present (nA)  Park 1 us  Park 100 us  Loop 1 us  Loop 100 us  Release  Assert  Ready  Works
=====================  ===========  ============  =========  ===========  =========  ===========  =======  ======  =====  =====
ss_cold_hi5            77           51            0.96       0.86         2.42       1.52         1.376    1.192   4.15   yes
ss_cold_hi5_hi18       77           52            0.96       0.86         2.42       1.52         1.383    1.185   4.03   yes
ff_hot_lo5             103          69            0.72       0.62         2.21       1.44         1.299    1.122   3.47   yes
ss_cold_passives_low   79           51            0.78       0.85         2.51       1.67         1.375    1.191   3.90   yes
ss_hot_passives_low    83           54            0.78       0.67         2.54       1.58         1.372    1.172   3.72   yes
ff_cold_passives_high  102          71            0.81       0.74         2.01       1.41         1.312    1.151   3.78   yes
ff_hot_passives_high   112          78            0.76       0.60         2.23       1.32         1.334    1.153   3.62   yes
=====================  ===========  ============  =========  ===========  =========  ===========  =======  ======  =====  =====

Findings
--------

Every block works at every crossing, and no block was changed for the crossings themselves.

An earlier run of stage_unit and of the transitions testbench at ss_cold_hi5 put outa up to 417 mV above the 5 V
rail, and the handover testbench with the extracted stage gave 370 mV there. The stage now holds its outputs with a
MOS capacitor from outb to v4 (Stage output excursion in both-side moves), and stage_unit reads 68 to 92 mV at the
crossings.

ready18 rises at 4.15 V of the 5 V rail at ss_cold_hi5, 50 mV under the 4.2 V row, against 3.92 to 3.95 V at
ss_cold with its 4.5 V rail. The holddet testbench ramps the rail to its final value in 100 us, so a 5.5 V rail rises
faster and the detector's lag adds more. A part at 5.5 V still leaves reset with more than 1.3 V to spare.

With the 5 V rail at 5.5 V, the largest gate-source voltage is 5.70 V on the ground switch of side B, as at
ff_cold. A transitions run at ss_cold_hi5 before the hold capacitor spent 2.2 ns in all above 5.55 V.
