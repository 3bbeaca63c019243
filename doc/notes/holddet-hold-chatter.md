# Hold detector chatter at release

## Seen

Twice hold fell at release and rose again within a few microseconds.

1. With the hysteresis switch between the third sense cascode and sense, a scratch testbench run directly in ngspice at tt on a 5 ms vdd18 ramp showed hold falling at 1.3016 V and rising again at 1.3022 V before it stayed low.
2. With the good branch switched off by hold, `signoff sim signoff/coupledpulser.toml holddet --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 10 -j 2` gave release_v from 1.374 to 1.436 V at ff_hot against at most 1.389 V elsewhere. The ngspice testbench at ff_hot with vdd5 at 5.5 V and a 70 us ramp showed hold falling at 1.393 V and rising again at 1.409 V.

## Cause

1. The rising release coupled into sense through the gate of the switch, against the edge it was making.
2. At release the good branch went from zero to a full mirror unit. The stack's channel charge came from pbias, so every mirror output rose for a few microseconds, and the larger sense pull-up beat the 100 mV of hysteresis at 5.5 V.

## Fix

The hysteresis switch sits between the third unit and its cascode, so release only reaches a low-impedance node. The good branch is never switched off: while hold is high, xnheld takes its current. Branches that do switch at an edge (the release unit and the hysteresis unit) now shift pbias in the direction that completes the edge. No second edge is seen on 5 ms and 70 us ramps at tt, ss_cold, ff_cold and ff_hot with vdd5 at 5.5 V. In the same sampled run release_v at ff_hot fell to 1.373 to 1.403 V, and the sense diode described in Hold detector and impact ionisation at the fast corners later brought it to about 1.33 V.
