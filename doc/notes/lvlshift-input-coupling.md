# Level shifter input coupling

## Seen

With the latch wiring balanced (Level shifter latch wiring), the extracted level shifter still gave skew_ns 0.054 at tt in the lvlshift_unit testbench. In ngspice runs of the same deck at tt with edited copies of the extracted netlist, removing every capacitor on in, inb, inbuf and inpre gave 0.009 ns, removing only the coupling capacitors among those four nets gave 0.023 ns, and removing only those of inpre gave 0.048 ns.

## Cause

In the 1.8 V input stage each drain was drawn on the strip next to the bar feed, so each drain riser ran 0.62 um from the gate riser of its own inverter across the channel. The nets in, inb, inbuf and inpre were coupled by 0.44 to 0.47 fF, which the opposite swings of gate and drain double. The true path has one inverter more (xpre), so it took two of these couplings and the 3.5 fF of inpre, which the sizes of the schematic do not allow for.

## Fix

The input inverters now have their drains on the strip away from the feed, and xpre stands just inside the bar feed of xtrue. The couplings fell to 0.21 to 0.25 fF and inpre to 3.0 fF. In nominal runs of the final drawing skew_ns is 0.039 at tt, 0.045 at ss_cold_high_rail and 0.025 at ff_hot.
