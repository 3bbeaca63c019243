# Hold detector lag on a moving vdd18

## Seen

The first sense branch (18 devices of 0.42/20 um under one and a half units, with 18 fF from sense to vdd5) released at 1.71 V and returned at 0.97 V at tt in a scratch testbench with 100 us vdd18 ramps. Without the capacitor it was 1.63 and 1.07 V, against 1.49 and 1.26 V on a 2 ms ramp. A later version with a 6/4 um cascode on the sense sources released at 1.60 V on the 100 us ramp against 1.36 V on the 2 ms ramp.

## Cause

Near the threshold only a few nA are left to move the sense node, so every femtofarad on it delays the output, and the gate charge of a long low-current stack adds a displacement current against the edge. The cascode put its 50 fF channel on the sense node.

## Fix

The sense capacitor and the cascode are gone, and the sense branch carries three units into nine devices instead of one and a half into eighteen. Hold is kept high at power-up by xnforce instead. At tt the holddet testbench (200 us vdd18 ramps) releases at 1.379 V and returns at 1.233 V, against 1.326 and 1.273 V on a 2 ms ramp. When vdd18 collapses in 2 us, hold still asserts about 2 us after vdd18 passes 1.2 V.
