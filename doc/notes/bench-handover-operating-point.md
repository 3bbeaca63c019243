# Handover bench without a dc operating point

In the first whole run at every corner, mismatch sample 4 of the handover bench at ff_cold failed dynamic gmin,
true gmin and source stepping, and ngspice fell back to a transient operating point. Its figures lay among those of
the other samples, but a transient start can leave a latch of the gate driver or a level shifter undecided.

Cause: the bench starts from nothing but the supplies, and with that sample's draw the solver found no path to the
park state from its default starting guess.

Fix: the bench gives the park state (outa at 0.8 of the 5 V rail, outb at ground, every switch gate at its off
or on rail) as a .nodeset. All four first samples at ff_cold then reach a dc operating point.
