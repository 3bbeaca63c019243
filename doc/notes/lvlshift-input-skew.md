# Level shifter input skew

## Seen

The first input stage was a chain of two 1.8 V inverters. The first inverter drove the complement input device and the second inverter, and the second drove the true input device. In an earlier version of the lvlshift_unit testbench, run directly in ngspice at tt, t(in rise to out rise) was 0.696 ns against 0.626 ns for t(in fall to outb rise), a skew of 70 ps (skew_ns 0.096 with the slow edges). The limit is 50 ps.

## Cause

The true path had one inverter more than the complement path. Narrowing the first inverter's pull-up could centre the skew at one corner, but the slope was about 30 ps for 0.05 um, and the spread over the five corners stayed near 45 ps (ss_cold -42 ps, ff_hot +4 ps). The complement input then rose slowly into an input device with little overdrive, which made the result depend strongly on the corner.

## Fix

Both input devices are now driven by final inverters of nearly equal size and equal load, so their gate slopes are close. The true path has a small extra stage (xpre) that drives only its final inverter, and the complement inverter's pull-up is 1.1 um wide against 1.5 um in the true one (both 0.25 um long) to pay that stage back. The skew is now at most 19 ps at the five corners and 25 ps at the ss_cold crossing with vdd5 5.5 V and vdd18 1.62 V.
