# Hold detector vdd5 level for ready18

## Seen

In the first vdd5 level circuit, a diode stack pulled the comparator node down against one unit. In a scratch version of the holddet testbench the ready18 measurement failed at every corner, with the node stuck at 1.77 V at tt. With a level clamp of three short diodes, ready18 first rose at a vdd5 of 3.60 V at ff_hot and only at the top of the 4.5 V ramp at ss_cold.

## Cause

A node pulled down through diodes cannot fall below the diodes' own voltage, so the next gate never turned off. Three diode drops and a PMOS threshold, each falling by about 2 mV/K, put the ready level above the 4.5 V rail at ss_cold.

## Fix

Level now stops at two long diodes, and the PMOS xpok in the pull-up path of good turns on once vdd5 is about 1.3 V above it. Its 20 um channel raises that margin. The holddet testbench gives ready_v5 from 3.09 V at ff_hot to 3.55 V at ss_cold.
