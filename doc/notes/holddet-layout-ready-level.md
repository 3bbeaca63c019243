# Hold detector ready level on the drawn detector

## Seen

The first drawing of the hold detector (layout/holddet.py) passed DRC and LVS, and `signoff run signoff/holddet.toml -j 2` then missed the ready-level row at ss_cold_high_rail. All ten samples were past the limit, from 4.249 to 4.323 V, while tt, ss_cold and ff_hot stayed between 3.63 and 3.98 V. The schematic had given 4.138 to 4.196 V in the same samples. Without mismatch the extracted detector rose at 4.272 V against 4.172 V for the schematic.

## Cause

On the 100 us ramp of the 5 V rail with vdd18 at 1.62 V, hold is released only when the start-up overshoot of the bias loop has decayed far enough for the sense stack to pull sense below the three sense units, and ready18 follows once one unit has charged good. The decay is set by the gate load of pbias, and the release and good edges by the capacitance of the slow nodes at nanoampere currents. Scratch runs of the extracted netlist at ss_cold_high_rail without mismatch, each with the wiring capacitance of one net removed, moved the ready level down by 46 mV for pbias, 28 mV for release, 26 mV for wide, 18 mV for good, 16 mV for sense_shift and 12 mV for sense. With no wiring capacitance at all it rose at 4.153 V.

Most of the pbias term is not wiring that can be shortened. The 36 mirror units share one poly sheet over 0.3 um gaps, the least diffusion spacing for thick-oxide devices, and that sheet adds 30.7 fF from pbias to the 5 V well. Halving the wiring capacitance of good, release, sense, sense_shift and wide, more than any rerouting could save, still left 4.223 V without mismatch, and the samples lie up to 50 mV above that value.

Size changes that leave the thresholds alone were tried in the same way: xcgood at 2 by 2 um or 1 by 1 um (37 and 56 mV lower), xnsense_shift and xnrelease at 2 um length (13 and 10 mV), and all three together (4.195 V without mismatch, still past the limit for the upper samples). Longer or shorter kick and cascode devices gained at most 9 mV, or pushed loop_v5 past 3 V, and a smaller or larger xckick raised the ready level by more than 100 mV.

## Fix

The last unit of the sense stack, xnsense7, is half a unit (0.42/10 um), and xcgood is 2 by 2 um (about 9 fF). The stronger stack releases on an earlier part of the overshoot's tail at the lowest vdd18, at the cost of a release level about 20 mV lower, and the smaller capacitor lets good rise sooner. With vdd18 up and the 5 V rail ramped in 1 us or 0.1 us at tt, ff_hot and ss_cold_high_rail, good now peaks at 0.25 V in the first 3 us (0.16 V with 20 fF), and ready18 rises only 14 to 24 us after the rail has reached its top.

The final `signoff run signoff/holddet.toml -j 2` ended in SIGNOFF PASS, with the ready level from 4.084 to 4.125 V at ss_cold_high_rail and at most 3.94 V at the other corners, and the release level from 1.314 to 1.378 V. A scratch configuration with the extracted netlist as its schematic gave, over ten samples at ff_cold, ss_hot, tt and ff_hot, a release level of at least 1.300 V against the 1.25 V of the release floor row, an assert level of at least 1.118 V and a hysteresis of 176 to 217 mV.

## Hold output stages

The starved hold output (xpreleased and xnreleased, the 0.42/4 buffer and the hold inverter) is drawn in three columns left of the cascodes, each NMOS under its PMOS. The first inverter takes the old hold inverter's place, so release reaches its gates over the same wiring, and xnstarve lies along x under the three NMOS with its drain below xnreleased's source. On the drawing of commit ae5566d, `signoff run signoff/holddet.toml -j 2` ended in SIGNOFF PASS with the ready level from 4.105 to 4.192 V at ss_cold_high_rail (sample 6 highest), which leaves 8 mV to the limit, and the release level at most 1.396 V.

Without mismatch at ss_cold_high_rail the ready level rose from 4.101 to 4.140 V on the extracted detector, against 4.024 to 4.049 V on the schematic. Scratch runs of the extracted netlist with the wiring capacitance of some nets removed moved it down by 6 mV for released_n, released and starve together, and by 13 mV for nbias (8 mV before), which now also carries xnstarve's gate poly. The rest of the rise comes with the circuit. A further change of the detector that delays release or good should be checked against this row first.
