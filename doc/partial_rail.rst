Partial rail
============

ready18 rises once vdd5 passes the hold detector's ready level, which lies between 3.5 and 4.2 V over the corners
with mismatch on a 100 us vdd5 ramp, and lower on slower ramps. On a slow vdd5 ramp the sequencer can therefore
leave reset, and the macro can take symbols, while vdd5 is still below its 4.5 V minimum. The runs below show how
the macro behaves there, with vdd5 (and with it v4 and v1, at 0.8 and 0.2 of vdd5) at 3.5 V, below the ready level
of a 100 us ramp. They are records, not guaranteed characteristics, and CI does not run them.

Runs
----

``make partial-rail`` runs, on the four cells as extracted from their layouts:

- ``signoff sim signoff/coupledpulser.toml deadtime --corner tt,ss_cold,ff_hot --at vdd=3.5``, the dead time of all
  eight switch handovers of the six transitions (25 ns holds), with 10 mismatch samples at each corner;
- ``signoff sim signoff/coupledpulser.toml transitions --corner ss_cold,ss_hot --at vdd=3.5``, the six transitions
  with 400 ns holds, without mismatch.

vdd18 and temperature follow the corner. The figures below are from one run of ``make partial-rail`` on
2026-12-23, on commit ae5566d.

Results
-------

Dead time, least and greatest of the eight handovers over the 10 mismatch samples (at least 0 ns
required at the full rail):

==========  ==========  ==========
Corner      Least (ns)  Most (ns)
==========  ==========  ==========
tt          1.119       1.596
ss_cold     1.162       1.664
ff_hot      1.108       1.574
==========  ==========  ==========

Transitions without mismatch, 10 to 90% of the differential step (at most 8 ns at the full rail), with the
levels at 3.5, 2.8 and 2.1 V:

==========  ======  ======  ======  ======  ======  ======  ===========  ==========  ==========
Corner      3-4     4-5     3-5     4-3     5-4     5-3     Level (mV)   outa (mV)   outb (mV)
==========  ======  ======  ======  ======  ======  ======  ===========  ==========  ==========
ss_cold     4.82    5.30    5.67    5.67    4.31    5.63    0.52         57          114
ss_hot      5.73    6.37    6.77    6.90    5.16    6.82    0.65         55          118
==========  ======  ======  ======  ======  ======  ======  ===========  ==========  ==========

Level is the largest distance of the differential output from its rail difference 200 ns after an edge, and outa
and outb are the largest excursions past the outer rails (at most 300 mV in the project's own rows). Every
transition stays within 8 ns and every figure within the limits that hold at the full rail, so the macro works on
a 3.5 V rail at these corners. The transitions are about 20% slower than at 4.5 V.
