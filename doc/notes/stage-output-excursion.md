# Stage output excursion in both-side moves

## Seen

In 3-to-5 and 5-to-3 outa rose past the 5 V rail by nearly the 300 mV that keeps every drain junction of the stage
off, and by more at the slow cold corner. The handover bench with the extracted stage gave outa 266 to 293 mV above
the 5 V rail at tt with 10 mismatch samples, and 370 mV at ss_cold with the 5 V rail at 5.5 V.

The attempts below were run as `signoff sim signoff/coupledpulser.toml handover --samples 0` at the named corner
(ss_cold with `--at vdd=5.5`), with the extracted stage. They are nominal runs without mismatch, except where a
sample count is given. The drivers keep their first sizes unless a change is named. Figures are outa above the 5 V
rail in mV.

| Change | ss_cold, 5.5 V | tt | ff_cold | Other figures |
|---|---|---|---|---|
| none (first sizes) | 370 | 265 | | 266 to 293 at tt with 10 samples |
| N1 driver PMOS 8 to 6 um | 275 | 265 | | with 10 samples at five corners outa at most 284.5 and 289 at ss_cold with 5.5 V, but outb 257 mV below ground at ff_hot |
| N1 driver PMOS 8 to 4 um | 275 | 265 | | outb 388 and 404 mV below ground |
| N0 driver NMOS 13 to 8 um | 306 | 275 | | |
| P5 driver PMOS 12 to 6 um | 301 | 230 | 222 | least dead time 0.35 ns |
| P5 driver PMOS 6 um, N0 driver NMOS 10 um | 248 | 261 | 222 | 326 at tt with 10 samples |
| 1 pF NMOS capacitor from outa to vss in the analog top | 324 | 172 | | 125 at ff_hot, 3-to-5 rail charge 80.8 pC at ff_hot |
| N1 driver PMOS 6 um, 1 pF NMOS capacitor from outb to v4 in the analog top | 114 | 88 | 103 | 103 at ff_hot, 84 at ss_hot, 3-to-5 rail charge unchanged |

## Cause

Both sides are open for the dead time of a both-side move. The pair outa and outb, joined by the 30 pF element,
then floats with only about 1 pF to ground. The channel charge of the switch that breaks last (P5 in 5-to-3) lands
on the pair and lifts outa past the 5 V rail. Driver sizes move the edges of the two sides against each other but
leave that charge in place. The best of them kept 11 mV of margin with mismatch (289 mV at ss_cold with 5.5 V), and
the narrower drivers pushed outb further below ground or shortened the dead time.

A capacitor from outa to ground holds the pair less well at ss_cold with 5.5 V (324 mV). It is also charged from
the 5 V rail in every 3-to-5 move, which brings the 3-to-5 rail charge close to its 82.5 pC limit. A capacitor from
outb to v4 is charged from v4 and v1 instead, so it leaves that charge as it was.

## Fix

The stage contains a hold capacitor XMCB, an nfet_g5v0d10v5 of 15 fingers, each 11.35 um wide and 2 um long (340.5
um² of gate, about 1 pF), with its gate on v4 and its source and drain on outb. The gate sits at least 2.7 V above
outb anywhere in the 5 V rail's range, so the channel stays inverted over outb's whole 0 to 1.1 V swing. The N1
driver PMOS stays at 6 um, so P4 makes ahead of N1 in 5-to-3.

The capacitor is drawn in its own p-tap guard ring on vss, in a row under the NMOS switches. Its source and drain
strips join the outb strap on metal 3, and its gate bars are fed from v4 on metal 4 at the right end. LVS counts it
on both sides (13 devices match), and a wrong width in the schematic fails the match. The stage's own sign-off
(`signoff run signoff/stage.toml -j 2 -v`) passes DRC, LVS, extraction, the transition row (5.678 ns at ss_hot
against 8 ns) and the well-tap fault. The stage grows from 1659.9 to 2409.3 um², and its wiring capacitance from
337.0 to 438.7 fF.

The handover bench with the extracted stage and 10 mismatch samples at each corner gave these figures.

    signoff sim signoff/coupledpulser.toml handover --corner tt,ff_cold,ff_hot -j 2 --out build/layout2/ho1
    signoff sim signoff/coupledpulser.toml handover --corner ss_cold --at vdd=5.5 -j 2 --out build/layout2/ho2

| Corner | outa above 5 V rail (mV) | outb below ground (mV) | 3-to-5 rail charge (pC) | Dead time (ns) | Side skew (ns) |
|---|---|---|---|---|---|
| tt | 70.3 to 87.8 | 51.0 to 53.4 | 72.07 to 72.09 | 0.604 to 0.991 | 0.000 to 0.058 |
| ff_cold | 87.9 to 98.1 | 50.3 to 114.2 | 79.55 to 79.57 | 0.481 to 0.816 | 0.016 to 0.054 |
| ff_hot | 87.2 to 98.4 | 53.2 to 103.8 | 79.67 to 79.69 | 0.569 to 0.955 | 0.008 to 0.053 |
| ss_cold, 5.5 V | 87.1 to 113.1 | 51.0 to 58.2 | 79.32 to 79.37 | 0.547 to 0.959 | 0.004 to 0.047 |

The worst outa excursion is 113.1 mV, at ss_cold with the 5 V rail at 5.5 V. The drawn capacitor was not run at
ss_hot, or at ss_cold with the nominal rail.
