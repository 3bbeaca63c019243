# Hold detector start-up kick

## Seen

Three start-up faults of the ratio-based core were found.

1. With the kick device on pcascode, the loop current reached half its final value only at vdd5 = 4.10 V on the 1 us ramp of the holddet testbench at tt (loop_v5, trial netlist run through a scratch copy of the configuration).
2. While kick was up, the detector drew 45 to 70 uA in a scratch start-up testbench run directly in ngspice at tt, with hold parked.
3. After the 10 us vdd5 dropout of the holddet testbench, the loop stayed near 2 nA through the following 100 us ramp, and loop_v5 printed its sentinel of 99 on that ramp at all five corners.

## Cause

1. pbias is coupled to vdd5 by about 1 pF of PMOS gates, so during a 1 us ramp it follows vdd5 unless something draws about 3 uA from it; the weak pcascode diode passed about 1 uA.
2. xnforce held release low against the PMOS of a CMOS release inverter whose input, sense, floated low before the bias ran.
3. nbias kept 0.85 V through the dropout, and the quench device, a short 0.42/4 um NMOS on nbias, sank more than the 1 nA that the kick capacitor couples on a 100 us ramp, so kick never rose.

## Fix

xnkick now pulls pbias directly, and xncascode_follow, off in normal use, takes pcascode down with it. Release is a current-starved stage, so only one mirror unit flows against xnforce. The quench is three units of the nbias diode, and xpdischarge, off while vdd5 is up, empties nbias into vss and the well while vdd5 is down. loop_v5 is now 2.07 to 2.53 V on the 1 us ramp and 1.42 to 1.57 V on the 100 us ramp over the five corners with mismatch, and scratch runs with 1 ms and 10 ms vdd5 ramps at ss_cold, tt and ff_hot (vdd18 absent) reach half the loop current by 2.7 V of vdd5 and park hold by 0.7 V.
