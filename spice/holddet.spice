.subckt holddet vdd18 hold ready18 vdd5 vss
* junction areas assume 0.5 um of diffusion beside each gate, shared nodes in a stack included

* bias diode branch
* every mirror unit is four 0.42/20 in series (0.42/80): the ratio error of two units falls with
* their length, so long narrow units match to about 1% at 10 nA without loading pbias much
xpbias1 pbias1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpbias2 pbias2 pbias pbias1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpbias3 pbias3 pbias pbias2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpbias4 pbias pbias pbias3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpcascode pcascode pcascode pbias vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak diode, about 1.3 V below pbias, leaves each unit about 1.2 V across it
xnwide_cascode pcascode nbias wide vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ holds wide near 0.4 V, away from pcascode, which moves with vdd5
xnwide wide ptat degeneration vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=4 ad=32 as=32 pd=129 ps=129 $ sixteen times xnptat, weak inversion

* ptat branch
xpptat1 pptat1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpptat2 pptat2 pbias pptat1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpptat3 pptat3 pbias pptat2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpptat4 pptat_top pbias pptat3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpptat_cascode ptat_shift pcascode pptat_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
* the ff models add impact ionisation to a PMOS drain current once it holds more than about 2.5 V
* (5% at 3 V, 25% at 4 V), so a diode lifts the cascode's drain by about 1 V
xnptat_shift ptat_shift ptat_shift ptat vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnptat ptat ptat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2 as=2 pd=9 ps=9 $ weak inversion at one unit, 16 um2 for about 2 mV of offset

* nbias branch
xpnbias1 pnbias1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpnbias2 pnbias2 pbias pnbias1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpnbias3 pnbias3 pbias pnbias2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpnbias4 pnbias_top pbias pnbias3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpnbias_cascode nbias_shift pcascode pnbias_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias_shift nbias_shift nbias_shift nbias vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ same as xnptat_shift

* nbias diode, ten units in strong inversion
* it returns through the degeneration, which adds the pair voltage to the degeneration's gate drive
* and sets the loop gain to 0.4 instead of 0.75, for a smaller offset gain and faster settling
xnbias1 nbias nbias nbias1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias2 nbias1 nbias nbias2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias3 nbias2 nbias nbias3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias4 nbias3 nbias nbias4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias5 nbias4 nbias nbias5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias6 nbias5 nbias nbias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias7 nbias6 nbias nbias7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias8 nbias7 nbias nbias8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias9 nbias8 nbias nbias9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnbias10 nbias9 nbias degeneration vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* degeneration, five units in triode under nbias
xndegeneration1 degeneration nbias degeneration1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xndegeneration2 degeneration1 nbias degeneration2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xndegeneration3 degeneration2 nbias degeneration3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xndegeneration4 degeneration3 nbias degeneration4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xndegeneration5 degeneration4 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* start-up
* kick rides up with vdd5 on its capacitor and pulls pbias down until the quench, a copy of the nbias
* diode, empties it, so no current flows here once the bias runs
xckick vdd5 kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, lifts kick to 0.75 of vdd5 at any ramp rate
xnkick pbias kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ pulls pbias against its coupling to vdd5, loop up by 2.5 V of a 1 us ramp
xncascode_follow pcascode pcascode pbias vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ off in normal use; takes pcascode down with a kicked pbias
xnquench1 kick nbias quench1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ three units of the nbias diode, a third of its length
xnquench2 quench1 nbias quench2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnquench3 quench2 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpleak kick vdd5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ off, its leakage lifts kick again if the bias ever stops
* nbias keeps 0.85 V through a short vdd5 dropout and the quench then holds kick down on the next
* ramp; this device, off while vdd5 is up, empties nbias into vss and the well while vdd5 is down
xpdischarge vss vdd5 nbias vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84

* vdd18 sense, three units pull sense up
xpsense1 psense1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsense2 psense2 pbias psense1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsense3 psense3 pbias psense2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsense4 psense_top pbias psense3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsense_cascode sense_shift pcascode psense_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsecond1 psecond1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsecond2 psecond2 pbias psecond1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsecond3 psecond3 pbias psecond2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsecond4 psecond_top pbias psecond3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpsecond_cascode sense_shift pcascode psecond_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpthird1 pthird1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpthird2 pthird2 pbias pthird1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpthird3 pthird3 pbias pthird2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpthird4 pthird_top pbias pthird3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
* hysteresis: the third unit turns off once released, so vdd18 must fall to Vth + sqrt(2/3) of the
* release overdrive (about 100 mV lower); the switch sits above the cascode because release would
* otherwise couple into sense through its gate and undo the edge
xphysteresis pthird_switched release pthird_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpthird_cascode sense_shift pcascode pthird_switched vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84

* the three units meet the sense stack about 0.8 V above sense, which keeps impact ionisation in
* their cascodes under 2% at the trip point (15% and 70 mV of threshold at ff_hot, 5.5 V, without)
xnsense_shift sense_shift sense_shift sense vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ l 4, a longer diode slows sense

* sense stack, six and a half units on vdd18
* the threshold is set by ratios, not by the loop current: the sense stack, the nbias diode and the
* degeneration are built from one unit (0.42/20), so vdd18 releases at Vth plus a multiple of the
* ptat pair voltage that only the unit counts set, and mobility and the loop current drop out; the
* pair voltage, nVt ln 16, cancels the falling Vth over temperature
* 130 um of channel in all: a longer stack at a smaller current lags a 200 us vdd18 ramp by its
* transit time and by the charge of its channel
xnsense1 sense vdd18 sense1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense2 sense1 vdd18 sense2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense3 sense2 vdd18 sense3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense4 sense3 vdd18 sense4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense5 sense4 vdd18 sense5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense6 sense5 vdd18 sense6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnsense7 sense6 vdd18 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.21 as=4.41 pd=1.84 ps=21.84 $ half a unit, which lowers the release level by about 20 mV: with a full unit the drawn detector released late on the tail of the start-up overshoot, and ready18 rose at up to 4.32 V at ss, 5.5 V, 0 C

* sense clamp
* two diodes hold sense at 1.4 to 1.8 V while vdd18 is low, so the sense units stay out of deep
* triode and sense swings about 1 V to the release trip point instead of from the rail; at the trip
* the diodes are off
xnsense_clamp1 sense sense sense_clamp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3 $ wide and short, for a clamp as low as the trip point allows
xnsense_clamp2 sense_clamp sense_clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.5 as=0.5 pd=3 ps=3

* release, one unit against xnrelease, trips near 0.7 V of sense
xprelease1 prelease1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xprelease2 prelease2 pbias prelease1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xprelease3 prelease3 pbias prelease2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xprelease4 prelease_top pbias prelease3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xprelease_cascode release pcascode prelease_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnrelease release sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnforce release kick vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ holds release low, and so hold high, while kick is up; only the unit flows against it

* hold output
* release slews at nanoamperes, so the pull-down of its first inverter is starved by one nbias unit,
* and the inverter draws no more than that while release crosses; the two stages after it see a fast
* edge. The pull-up is left whole so that hold is high from the first volt of a vdd5 ramp
xpreleased released_n release vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnreleased released_n release starve vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnstarve starve nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpreleased_buffer released released_n vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, so its own crossing of the starved edge stays short
xnreleased_buffer released released_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.21 as=0.21 pd=1.84 ps=1.84
xphold hold released vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.5 as=0.5 pd=3 ps=3 $ two clamp inputs and wire, about 25 fF, in a few ns
xnhold hold released vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum

* vdd5 level
* level stops following vdd5 at two four-unit diodes, about 2.3 V, and xpok then turns on about
* 1.4 V higher
xplevel1 plevel1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xplevel2 plevel2 pbias plevel1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xplevel3 plevel3 pbias plevel2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xplevel4 plevel_top pbias plevel3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xplevel_cascode level pcascode plevel_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnlevel1 level level level1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnlevel2 level1 level level2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnlevel3 level2 level level3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnlevel4 level3 level level_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnlevel5 level_mid level_mid level5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnlevel6 level5 level_mid level6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnlevel7 level6 level_mid level7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xnlevel8 level7 level_mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* ready in the 5 V domain
* good needs the bias, vdd5 above the level and hold low
* full units here: eight-device half units loaded pbias and slowed the recovery from the start-up
* overshoot, which held ready back on the 100 us vdd5 ramp at ss_hot
* the unit is never switched off, and xnheld takes it while hold is high: a mirror branch that starts
* from zero current draws its channel charge from pbias, which made hold chatter at release
xpgood1 pgood1 pbias vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpgood2 pgood2 pbias pgood1 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpgood3 pgood3 pbias pgood2 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpgood4 pgood_top pbias pgood3 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpgood_cascode good_top pcascode pgood_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.21 as=0.21 pd=1.84 ps=1.84
xpok good level good_top vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ l 20 raises its threshold, which puts ready near 3.8 V of vdd5
xnsink good ptat vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.5 as=0.5 pd=3 ps=3 $ a quarter of xnptat, holds good low until the pull-up path is fully on
xnheld good hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, good low while hold is high; takes the unit from xpok
xcgood good vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, keeps good below 0.3 V on a 0.1 us vdd5 ramp with vdd18 up; 20 fF slowed good's rise at release by about 40 mV of the 100 us ramp

* ready18 on vdd18
* good is high only while the bias runs, so a dead vdd5 domain reads as not ready
xpnot_ready not_ready good vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, 5 V gate, well on vdd18
xnnot_ready not_ready good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, 5 V gate
xpready ready18 not_ready vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum, a reset input of a few fF, well on vdd18
xnready ready18 not_ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum
.ends
