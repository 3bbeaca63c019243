# Hold detector lag from the sense node swing

## Seen

Two versions released far above their static threshold on the 200 us vdd18 ramp of the holddet testbench, run on the trial netlist through a scratch copy of the configuration (`signoff sim ... holddet --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`).

1. A 21-unit sense stack under one mirror unit released at 1.485 V at tt against 1.345 V static.
2. A 7-unit stack under three units still released at 1.43 V at tt, 1.46 V at ss_cold and 1.47 V at ss_hot. In a scratch testbench run directly in ngspice at tt, release was at 1.315 V on a 5 ms vdd18 ramp, 1.353 V on 500 us and 1.434 V on 70 us.

## Cause

The lag grew with the square root of the ramp rate, which points to a node slewing on a small current. While vdd18 was low, sense sat at the 5 V rail and the sense units, main devices and cascodes alike, were in triode, so their channels (about 75 fF in effect) hung on sense until it fell about 2.5 V to the trip point of a CMOS inverter. In the first version the 420 um stack also had a transit time of about 9 us.

## Fix

The stack is seven units long, fed by three units. Two diodes clamp sense at 1.4 to 1.8 V while vdd18 is low, and release is now a current-starved stage (one unit against a 0.42/4 um NMOS) that trips near 0.7 V of sense, so sense swings about 1 V. The mim capacitor on release went, since the start-up force no longer fights a CMOS pull-up. At tt the same ngspice testbench releases at 1.302, 1.312 and 1.346 V on the 5 ms, 500 us and 70 us ramps, and the holddet testbench gives release_v of 1.34 V at tt and at most 1.39 V at ss_cold.
