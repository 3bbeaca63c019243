# Hold detector ready18 held back by the start-up overshoot

## Seen

1. With the level and good branches cut to half a unit and the good pull-down xnsink at half of xnptat, ready18 never rose at ff_hot (ready_v5 printed its sentinel of 9.9) when the trial netlist was run through a scratch copy of the configuration.
2. With xnsink at a quarter, `signoff sim signoff/coupledpulser.toml holddet --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 10 -j 2` missed the ready_level row: ready_v5 was 4.14 to 4.26 V at ss_hot and 4.01 to 4.11 V at ss_cold.

## Cause

1. xnsink then sank as much as the half unit could source, so good could not rise.
2. On the final 100 us vdd5 ramp the kick pushes the loop to about 2.5 times its current. Sense units at that current hold sense up against vdd18 at 1.62 V, so hold stayed high until the overshoot had decayed, at about 3.8 V of vdd5 at ss_hot. The two eight-device half units added a fifth to the gate load of pbias and slowed that decay.

## Fix

xnsink is a quarter of xnptat, and the level and good branches are full four-device units again, with the level diodes cut from two groups of five to two groups of four to keep the level where it was. The same run now gives ready_v5 from 3.55 to 3.95 V over the five corners with mismatch, at most 3.95 V at ss_cold.
