# Hold detector start-up

## Seen

Three start-up faults were found in scratch testbenches run directly in ngspice.

1. The first kick device lifted the ptat node. At tt the loop stayed with the degeneration gate at 0.31 V, while 50 uA flowed through the kick device.
2. With the NMOS cascodes gated from pbias, the kick device pulled pbias down and cut off the nbias branch. At tt with vdd5 at 4 V the block drew 3.7 uA with nbias at 0.31 V and never settled.
3. With a 1 us vdd5 ramp, hold was not parked until vdd5 reached 3.46 V at tt and 3.85 V at ff_hot (park_v of the holddet testbench sequence).

## Cause

In the first two cases the kick started only part of the loop, and the branch that had to clear it never got current. In the third, a capacitor from pbias to vdd5 held the mirror off during the ramp, so the sense node lagged near 1 V and the release inverter's PMOS pulled release up.

## Fix

The kick device now pulls pcascode, which turns on every mirror branch at once, and the cascodes are gated from pcascode. The pbias capacitor is gone. While kick is up, xnforce holds release low, and a 20 fF capacitor on release keeps hold high while vdd5 rises faster than the bias. The holddet testbench now gives park_v from 0.56 to 0.87 V at the five corners, and scratch runs with 1 ms and 10 ms vdd5 ramps at tt, ss_cold and ff_hot park by 0.76 V.
