.subckt holddet vdd18 hold ready18 vdd5 vss
* junction areas assume 0.5 um of diffusion beside each gate, shared nodes in a stack included

* bias mirror
* the loop current moves steeply with the mirror ratio, so every core branch is cascoded
xpbias pbias pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ unit source, about 7 nA at tt, l 8 for matching
xpcascode pcascode pcascode pbias vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak diode, sits about 1.2 V below pbias so the cascodes leave the unit sources saturated
xpptat ptat_top pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ same as xpbias
xpptat_cascode ptat pcascode ptat_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ leaves xpptat about 1 V, as on the xpbias diode
xpnbias nbias_top pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ same as xpbias
xpnbias_cascode nbias pcascode nbias_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ same as xpptat_cascode

* ptat pair
xnptat ptat ptat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=4 as=4 pd=17 ps=17 $ weak inversion at one unit
xnwide wide ptat degeneration vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=16 as=16 pd=65 ps=65 $ four times xnptat, about 55 mV across the degeneration
xnwide_cascode pcascode nbias wide vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1 as=1 pd=5 ps=5 $ holds the xnwide drain near 0.3 V, away from pcascode, which moves with vdd5

* degeneration, four 0.42/20 in series in triode under the nbias gate (about 7 Mohm)
xndegeneration1 degeneration nbias degeneration1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xndegeneration2 degeneration1 nbias degeneration2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xndegeneration3 degeneration2 nbias degeneration3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xndegeneration4 degeneration3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* nbias diode, ten 0.42/20 in series
* strong inversion, so the degeneration conductance grows with the square root of the loop current
* and the loop settles where the current tracks mu Cox of the sense stack
xnbias1 nbias nbias nbias1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias2 nbias1 nbias nbias2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias3 nbias2 nbias nbias3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias4 nbias3 nbias nbias4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias5 nbias4 nbias nbias5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias6 nbias5 nbias nbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias7 nbias6 nbias nbias7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias8 nbias7 nbias nbias8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias9 nbias8 nbias nbias9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias10 nbias9 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* start-up
* kick rides up with vdd5 on its capacitor and pulls pcascode down until nbias clears it,
* so no current flows here once the bias runs
xckick vdd5 kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, lifts kick to more than half of a fast vdd5 step
xnkick pcascode kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ about 1 uA into the mirror while kick is up
xnquench kick nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ clears kick once nbias is up
xpleak kick vdd5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ off, its leakage lifts kick again if the bias ever stops

* vdd18 sense
xpsense1 sense pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ same as xpbias, three units pull sense up
xpsense2 sense pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ same as xpsense1
xpsense3 sense pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ same as xpsense1

* sense stack, nine 0.42/20 in series on vdd18
* strong inversion at three units, where the gate voltage at a mu Cox current has little temperature
* coefficient, and sense falls once vdd18 passes about 1.33 V
xnsense1 sense vdd18 sense1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense2 sense1 vdd18 sense2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense3 sense2 vdd18 sense3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense4 sense3 vdd18 sense4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense5 sense4 vdd18 sense5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense6 sense5 vdd18 sense6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense7 sense6 vdd18 sense7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense8 sense7 vdd18 sense8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense9 sense8 vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* hysteresis
xnbypass sense8 release vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ shorts xnsense9 once released, so hold returns about 55 mV lower

* hold output
xprelease release sense vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, keeps the sense node light
xnrelease release sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, l 1 for leakage
xcrelease release vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, keeps hold high while vdd5 rises faster than the bias
xnforce release kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ holds release low, and so hold high, while kick is up
xphold hold release vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ two clamp inputs and wire, about 25 fF, in a few ns
xnhold hold release vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum

* vdd5 level
* level stops following vdd5 at two diode drops, and xpok then turns on about 1.3 V higher
xplevel level pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ same as xpbias, one unit into the level diodes
xnlevel1 level level level1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ long diode, about 1 V at one unit
xnlevel2 level1 level1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ same as xnlevel1

* ready in the 5 V domain
* good needs the bias, vdd5 above the level and hold low, and no current flows while hold is high
xpgood good_top pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1 as=1 pd=5 ps=5 $ one unit, twice xnsink
xpgate good_gate hold good_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ switch, off while hold is high
xpok good level good_gate vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ l 20 raises its threshold, which puts ready near 3.1 to 3.6 V of vdd5
xnsink good ptat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=2 as=2 pd=9 ps=9 $ half of xnptat, holds good low until the pull-up path is fully on
xnheld good hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, good low while hold is high
xcgood good vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, keeps good low while vdd5 and the bias come up

* ready18 on vdd18
* good is high only while the bias runs, so a dead vdd5 domain reads as not ready
xpnot_ready not_ready good vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, 5 V gate, well on vdd18
xnnot_ready not_ready good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, 5 V gate
xpready ready18 not_ready vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, a reset input of a few fF, well on vdd18
xnready ready18 not_ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
.ends
