# Hold detector bias against vdd5

## Seen

With the mu Cox bias loop, the release threshold moved by about 130 mV per volt of vdd5. In a scratch testbench run directly in ngspice (vdd18 ramped at 1 mV/us) it was 1.175 V at ff_hot with vdd5 at 4.5 V against 1.304 V at 5.5 V. At tt the unit current rose from 6.2 nA at 4.5 V to 13.6 nA at 6 V.

## Cause

The loop gain of that core, taken open loop at tt, fell only from 0.99 at 1 nA to 0.58 at 100 nA. A few percent of mirror error from channel-length modulation therefore moved the operating current by tens of percent. A first set of cascodes with 1 and 2 um channels did not hold the mirror ratio either (6.4 nA at 4.5 V, 97 nA at 6 V).

## Fix

The PTAT pair is wider (8/2 and 32/2 um, weak inversion), the nbias diode is ten devices long, and the core branches have PMOS cascodes on pcascode and an NMOS cascode under xnwide, all with 4 um channels. The unit current at tt is now 7.3 nA at 4.5 V and 8.2 nA at 6 V. In a scratch copy of the holddet testbench, ff_hot releases at 1.357 V with vdd5 at 4.5 V against 1.375 V at 5.5 V.
