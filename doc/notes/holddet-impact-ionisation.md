# Hold detector and impact ionisation at the fast corners

## Seen

In a scratch testbench run directly in ngspice (DC sweep of vdd18), the release threshold of the first cascoded core at ff_hot moved from 1.344 V with vdd5 at 4.5 V to 1.440 V at 5.5 V, while tt moved by less than 1 mV. The ptat branch then delivered 22.6 nA at its drain for 18.1 nA at its source. Later, with the full detector, `signoff sim signoff/coupledpulser.toml holddet --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 10 -j 2` gave release_v from 1.373 to 1.403 V at ff_hot against at most 1.39 V elsewhere, and the static threshold at ff_hot moved from 1.285 V at 4.5 V to 1.356 V at 5.5 V.

## Cause

The ff models of the 5 V PMOS add impact ionisation to the drain current once a device holds more than about 2.5 V: about 5% at 3 V and 25% at 4 V of source-drain voltage (single 0.42/8 um device at ff_hot). The cascodes of the branches that end on low nodes (ptat at 0.6 V, nbias at 1.3 V, and sense at the 0.7 V trip point) held 3 to 4 V. The extra current raised the pair voltage and the nbias voltage and strengthened the sense pull-up, all of which raise the threshold, and more so at 5.5 V.

## Fix

A diode-connected 0.42/20 um NMOS lifts the cascode drain of the ptat and nbias branches by about 1 V, and a 0.42/4 um diode lifts the three sense units by about 0.8 V above sense. The static threshold at ff_hot now moves from 1.268 V to 1.297 V between 4.5 and 5.5 V. The sense diode is 0.42/4 um because a 0.42/20 um one added 12 to 16 mV of lag on the 200 us ramp.
