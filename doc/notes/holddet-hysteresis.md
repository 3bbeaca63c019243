# Hold detector hysteresis

## Seen

The first hysteresis added a switched quarter unit of pull-up while hold was high. At tt, in a scratch testbench with 2 ms vdd18 ramps, release was at 1.348 V and return at 1.166 V, 182 mV apart. With the main sources at 5/20 um and the switched one at 0.5/8 um the gap grew to 238 mV.

## Cause

In moderate inversion a narrow or shorter PMOS does not carry its geometric share of the current, so the switched step was far larger than a quarter unit. The low-gain region of the sense node adds to the gap.

## Fix

The pull-up is now fixed, and xnbypass shorts the last device of the identical sense stack once hold is released, a step set by the device count. At tt on the 2 ms ramp release is at 1.326 V and return at 1.273 V.
