# Level shifter leakage measurement

## Seen

Two quiet-window currents from vdd5 in the lvlshift_unit testbench read high at tt:

| Window | Read | Expected |
|---|---|---|
| in high, 1.5 us after the edge, 1 ns step, trapezoidal | 0.34 nA | 0.073 nA from an operating point in the same state |
| clamped with in high, 20 to 40 ns after the last in edge | 9.3 nA | about 0.1 nA |

## Cause

The first was numerical. Trapezoidal integration rings on the coarse step, and nodes that should sit at a rail drifted by up to 0.4 mV, which reads as tenths of a nanoampere through 30 fF loads. The second is real but transient. While clamped, an input device with 1.8 V on its gate charges its open tail node through subthreshold current, which decays as 1/t (3.5 nA after 100 ns, 0.13 nA after 5 us).

## Fix

The testbench runs its leakage windows in a second transient with gear integration, which matches the operating-point currents in both input states to within 0.1 pA at tt. Each window starts at least 1.5 us after the last change, and the clamped window 5 us after clamp entry. Edges and delays still come from a first transient on a 20 ps step.
