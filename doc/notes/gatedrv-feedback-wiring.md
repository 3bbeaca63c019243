# Gate driver dead time with drawn wiring

## Seen

The first drawing of the gate driver placed each chain, each idle gate and the common make gate in a row pair of
its own, seven pairs stacked, with every net shared between pairs on a trunk at the left edge. It passed DRC and
LVS, but the extracted block roughly doubled the dead time of the unit testbench. At tt with 10 mismatch samples
the schematic gave 0.604 to 1.002 ns and the extracted block 1.378 to 2.095 ns. The nets that leave the feedback
inverters for other rows (fb_p5, fb_p4, fb_n1, fb_n0, fb_n1_n and fb_n0_n) carried 14.1 to 23.5 fF of wiring each.

## Cause

The extracted netlist of the second drawing in the table below (tt, sample 1) was simulated again with the wiring
capacitance of one group of nets removed at a time, by ngspice on the deck that signoff wrote rather than by a
signoff run. Removing all of it gave the schematic's dead times back. The groups took off the following, over the
eight handovers.

| Nets without their wiring | Dead time taken off (ns) |
|---|---|
| fb_* (both feedback inverters' outputs) | 0.31 to 0.52 |
| idle_a, idle_b, go_n, go_x, go_a, go_b | 0.12 to 0.51 |
| cmd_*, pre_* | 0.25 to 0.35 |
| internal stack nodes | 0.09 to 0.16 |
| a, a_n, b, b_n | -0.04 to 0.30 |

For each femtofarad the feedback nets weigh about four times as much as the others, because the feedback
inverters are long and narrow by design. Most of the wiring is not coupling between neighbours. Spreading the
tracks to a 1 um pitch and the trunks to 1.2 um changed no dead time of sample 1 by more than 0.04 ns, because
the risers across the channel grew by as much as the coupling fell. Every pin needs a riser through its row's bar
region, its guard ring and the channel, so a net's wiring grows with the number of devices that it reaches as
much as with its length.

## Fix

The feedback crossings were made short, and the other nets were shortened where the floorplan allowed. Each
attempt below was run as `signoff sim signoff/gatedrv.toml gatedrv_unit --corner tt` with 10 samples.

| Layout | Dead time at tt (ns) |
|---|---|
| schematic (`--schematic`) | 0.604 to 1.002 |
| seven row pairs, trunks at the left edge | 1.378 to 2.095 |
| two row pairs a side, the chains of a side running in opposite directions, idle gates split between the row ends, trunks at both edges | 1.250 to 2.139 |
| the same with tracks at 1 um and trunks at 1.2 um pitch (reverted) | 1.264 to 2.127 |
| one riser across the channel where both rows carry one net | 1.219 to 2.089 |
| common make gate in a row pair of its own between the sides | 1.202 to 1.995 |
| tighter device gap, channel margin and track pitch (the drawn block) | 1.190 to 1.979 |

In the drawn block each feedback output sits at the row end where the other chain's make gate reads it, so fb_p5
and fb_n0 cross to the neighbouring row pair on a short trunk at the right edge, and fb_p4, fb_n1 and fb_n1_n on one
at the left edge. The feedback nets now carry 4.6 to 13.9 fF, and go_a and go_b 21.9 and 23.3 fF. The whole
configuration (`signoff run signoff/gatedrv.toml -j 2`) ends in SIGNOFF PASS. Its dead-time row has 10 samples
and no corners of its own, so that run takes the samples at tt alone.

All three corners of the configuration with 10 samples each
(`signoff sim signoff/gatedrv.toml gatedrv_unit --corner tt,ss_hot,ff_cold`, with `--schematic` for the
schematic) gave these figures. They were run after the testbench took the analog top's 5 fF estimates on the four
driver outputs, which the attempts above did not have.

| Corner | Dead time, drawn (ns) | Dead time, schematic (ns) | Side skew, drawn (ns) | Side skew, schematic (ns) |
|---|---|---|---|---|
| tt | 1.204 to 1.986 | 0.615 to 1.015 | 0.045 to 0.130 | 0.000 to 0.063 |
| ss_hot | 1.608 to 2.608 | 0.838 to 1.342 | 0.053 to 0.147 | 0.002 to 0.072 |
| ff_cold | 0.971 to 1.671 | 0.502 to 0.842 | 0.108 to 0.144 | 0.016 to 0.058 |

## Open

The dead time of the drawn block reaches 2.6 ns at ss_hot, above the 0.3 to 2 ns that the architecture budgets
for the gate driver. That budget is not a limit of the specification, and the dead-time row holds with 0.97 ns of
margin. The skew between the on-going gates of the two sides in 3-to-5 and 5-to-3 grows from at most 0.072 ns to
0.147 ns, against the 0.2 ns limit of the macro's handover row. The wiring of go_a and go_b is alike, but side B's
make path is the more sensitive to load. With the common make gate in its own row pair (tt, sample 1, the same
way of removing wiring as above), the go_b wiring alone moved the 3-to-5 skew by 0.15 ns and go_a's by 0.04 ns. The unit testbench drives the stage's schematic. The handover rows with every block drawn, and the
drawing and sizes that replaced the ones described here, are in Gate driver handover timing with drawn wiring.
