# Gate driver handover timing with drawn wiring

## Seen

With the gate driver extracted inside the analog top (first drawing, described in Gate driver dead time with drawn
wiring), the handover bench lost most of the margin that the schematic driver had. The figures below are from
`signoff sim signoff/coupledpulser.toml handover --corner ff_cold,ff_hot --samples 0` and the same at ss_hot,
without mismatch.

| Figure | ff_cold | ff_hot | ss_hot |
|---|---|---|---|
| outb below ground (mV) | 375 | 342 | 145 |
| outa above vdd5 (mV) | 118 | 119 | 93 |
| 5 V rail charge of 3-to-5 (pC) | 82.08 | 82.15 | 66.46 |
| side skew (ns) | 0.118 | 0.146 | 0.141 |
| dead time (ns) | 0.98 to 1.60 | 1.15 to 1.86 | 1.62 to 2.49 |

In 5-to-3 P4 crossed its on-threshold 0.10 ns before N1 at ff_cold, against 0.02 ns on the schematic driver, and
outa pulled the open outb below ground. In 3-to-5 P5 made 0.14 ns before N0.

## Cause

The causes were found on the decks that signoff wrote for these runs, rerun by ngspice with the driver's
extracted netlist edited (wiring of some nets removed, or device sizes changed) and with a 0 V source in the 5 V
pin of each block. These runs are not signoff runs, and they differ from signoff's figures by a few picoseconds of
skew and a few millivolts. With all wiring removed the extracted block gives the schematic's figures exactly.

The 2 pC of extra 3-to-5 charge at ff_cold splits into 1.55 pC in the driver, 0.25 pC in the level shifters
(the driver's input nets a and b) and 0.18 pC in the stage. Nearly every net of the driver toggles once in 3-to-5,
so each femtofarad of wiring costs about 4 fC. The driver had 336 fF of wiring on its signal nets (504 fF with the
168 fF between vdd5 and vss, which draws no charge over the transition). Scaling all signal wiring of the first
drawing by 0.7 and by 0.5, with the sizes of attempt 2 below, gave 81.48 and 81.10 pC at ff_hot.

The side skew came from the go stage. Removing the wiring of go_b alone brought the 5-to-3 skew to 0.04 ns with
N1 ahead, and removing go_a's made it 0.18 ns. Crossing times of every node on the two make paths (vdd5/2, the
switch gates at their on-thresholds) showed that the wiring slows each stage by a similar factor of about 2.5. On
the schematic driver the inverter that drives go_b is the slowest stage of side B and the pass gate to go_a the
fastest of side A, balanced by the later stages, so scaling every stage alike leaves side B late. At ss_hot a
second difference appears: side A's make gate (three pmos in series into cmd_p4 or cmd_p5) slows more than side B's
nmos stack.

## Attempts

Attempts 1 and 2 edited the extracted netlist of the first drawing. Attempts 3 to 5 are new drawings, extracted
by `signoff extract signoff/gatedrv.toml`. Figures are at ff_cold and ss_hot without mismatch, the skew given for
5-to-3 with the side that makes first.

| Attempt | Change | ff_cold | ss_hot |
|---|---|---|---|
| 1 | feedback inverters at l = 0.5 | outb 366 mV, P4 0.103 ns ahead, 81.91 pC, dead time 0.65 to 1.32 ns | outb 156 mV, dead time 1.13 to 1.97 ns |
| 2 | and the go_b inverter at 3/1.5 | outb 176 mV, P4 0.041 ns ahead | outa 164 mV, N1 0.051 ns ahead |
| 3 | shared nets on metal 4 trunks over the rows at the place of least track, tracks assigned by the script, signal wiring 288 fF, go_b inverter at 2/1 | outb 250 mV, P4 0.057 ns ahead, 81.56 pC | outb 67 mV, P4 0.024 ns ahead |
| 4 | idle gates and input inverters beside the input trunk, the P4 and N1 chains reversed, signal wiring 266 fF, go_b pmos at 2.5 | outb 200 mV, P4 0.046 ns ahead, 81.46 pC, dead time 0.74 to 1.11 ns | N1 0.004 ns ahead, dead time 1.17 to 1.64 ns |
| 5 | feedback inverters at 2/1 and l = 0.5, go_b pmos at 3, signal wiring 269 fF | outb 98 mV, P4 0.036 ns ahead, 81.53 pC, dead time 0.63 to 0.94 ns | outa 97 mV, N1 0.038 ns ahead, dead time 0.98 to 1.38 ns |

Attempt 2 showed that sizing alone cannot balance both corners: the go_b inverter's width moves the ss_hot skew
about twice as far as the ff_cold skew, and the two corners needed opposite corrections. Attempt 3 halved the
go stage's imbalance by shortening go_a and go_b, so that one go_b width suits both. In attempt 5 the go_b pmos at
3.25 and 3.5 made N1 lead by 0.10 and 0.06 ns at ff_cold (outa 489 and 304 mV above vdd5), because the wider
inverter trips at the very start of go_n's fall. Its width stays at 3, where the mismatch runs below hold every
sample, and the nmos of that inverter stays at 1, because only the rising edge of go_b is timed.

## Result

Attempt 5 first failed DRC. Where a net met its metal 4 trunk at its only pin, the script drew a 0.4 um stub of
track, below the least metal 3 area of 0.24 um2 (KLayout m3.6 at 6 places, Magic met3.6). Such a track is now
lengthened to that area, which adds 0.25 fF of wiring and changes no figure below by more than its last digit.
The drawn block has 269 fF of wiring on its signal nets and 429 fF in all, and covers 3355 um2 against 4138 um2
before.

Each corner was run as `signoff sim signoff/coupledpulser.toml handover --corner CORNER --out
build/gatedrv2_L3_handover_CORNER -j 2` with 10 mismatch samples, on the drawing before the metal 3 repair. The
runs at tt and ss_cold, and the dead-time run below, already had the hold detector extracted as well.

| Row | Limit | ff_cold | ff_hot | tt | ss_cold | ss_hot |
|---|---|---|---|---|---|---|
| outb_excursion_handover (mV) | at most 300 | 161.1 | 143.3 | 54.7 | 53.9 | 52.2 |
| outa_excursion_handover (mV) | at most 300 | 106.6 | 107.4 | 92.8 | 88.4 | 89.0 |
| rail_charge_3to5 (pC) | at most 82.5 | 81.54 | 81.66 | 73.81 | 66.03 | 66.12 |
| side_skew (ns) | at most 0.2 | 0.077 | 0.083 | 0.067 | 0.060 | 0.065 |
| no_overlap (ns) | at least 0 | 0.629 | 0.703 | 0.762 | 0.875 | 0.997 |

On the repaired drawing the same runs at the two fast corners (`--out build/gatedrv2_final_handover_ff_cold` and
`build/gatedrv2_final_handover_ff_hot`, hold detector extracted) gave 158.7 and 141.5 mV for outb, 106.7 and
107.4 mV for outa, 81.55 and 81.66 pC, a side skew of 0.077 and 0.083 ns and dead times of at least 0.629 and
0.703 ns. `signoff run signoff/gatedrv.toml -j 2 --out build/gatedrv2_final_signoff` ended in SIGNOFF PASS, with
zero DRC errors, an LVS match, its three rows met (dead time of the unit testbench at least 0.610 ns, ff_cold
sample 7) and its layout fault caught.

`signoff sim signoff/coupledpulser.toml deadtime --corner ff_cold,ff_hot,ss_hot,ss_cold,tt --out
build/gatedrv2_L3_deadtime -j 2` gave dead times of 0.628 ns (ff_cold, sample 7) to 1.477 ns over the eight
handovers of the six transitions, against 0.48 to 1.30 ns with the schematic driver.

## Open

The 3-to-5 charge stays above the 81 pC aimed at ff_cold and ff_hot, although the row holds with more than
0.8 pC of margin. The scaling runs above put the aim beyond what this floorplan can reach, since half of the
first drawing's wiring removed still left 81.10 pC at ff_hot. Much of what is left is in the devices' own strips,
gate bars and risers rather than in the tracks. The side skew stays at 0.06 to 0.08 ns against the schematic's
0.06 ns, with P5 ahead of N0 in 3-to-5 at the fast corners. The shortest dead time is 0.63 ns at ff_cold, above the
schematic's 0.48 ns.
