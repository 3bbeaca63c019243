# Level shifter output edge

## Seen

With one 5 V inverter between each latch node and its output, the 10 to 90% edge of out into 30 fF was 0.537 ns at ss_hot (earlier version of the lvlshift_unit testbench, run directly in ngspice). The budget is 0.5 ns. Widening that inverter from 1.5/2 um to 1.8/2.5 um moved the edge to 0.542 ns, so size was not the limit.

## Cause

The falling edge of out follows the rising latch node, which is pulled up only by the weak cross-coupled PMOS. A single inverter passes that slow input slope to its output whatever its width, and a wider inverter also loads the latch node more.

## Fix

Each output now has three inverters with a taper of about 2. The first stage is small (0.42/0.84 um), so the latch nodes stay light and switch faster, and the last stage drives the 30 fF. The worst edge is now 0.30 ns at ss_hot.
