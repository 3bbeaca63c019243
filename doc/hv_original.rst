Changes from the high-voltage original
======================================

The output stage follows the three-level differential stage of Integrated Differential Three-Level High-Voltage
Pulser Output Stage for CMUTs (Section IV.B, Fig. 5). There, two two-level stages drive the two terminals of the
CMUT from 100 and 80 V on one side and 20 and 0 V on the other, and the element sees 100, 80 or 60 V. The
coupledpulser macro keeps that topology and divides every voltage by 20.

Rails and devices
-----------------

The rails become 5, 4, 1 and 0 V, with 4 and 1 V supplied from outside at 0.8 and 0.2 of the 5 V rail. Every
switch holds at most one rail step, so the g5v0d10v5 devices of the kit carry every rail and every gate swing.
The original needs isolated 20 V devices and a gate driver referenced to each rail. Here every gate is driven
between ground and the 5 V rail, and one 1.8 V to 5 V level shift per side is the only level translation.

The NMOS switches sit in the p-substrate instead of isolated wells. The 1 V switch therefore sees body effect,
and the drain junctions on outb see the dip below ground in the 5-to-4 move. The PMOS wells sit on the 5 V rail
rather than on their sources, because side A reaches that rail.

Levels
------

The original realises 80 V in two ways (100 and 20 V, or 80 and 0 V). The macro uses one of them, 4 V and ground,
as its only 4 V state, which is also the receive bias and the sleep and park state. The other realisation (5 V and
1 V) is kept free for a fourth level.

Energy
------

Energy scales with the square of the voltage, but the 5 V gate swing now equals the supply, so gate drive is a far
larger share of each transition than in the original. The specification lists its transitions in the order 3-4, 4-5,
3-5, 4-3, 5-4, 5-3, which is not the order of Table II of the original, so the original's pattern power does not
carry over. The per-transition energy is signed as in equation 4 of the original: charge returned into a rail counts
against the transition that returns it.
