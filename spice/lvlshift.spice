.subckt lvlshift in clamp out outb vdd18 vdd5 vss
* junction areas as drawn, 0.29 um of diffusion beside every gate

* input drivers on vdd18
* the PMOS are 0.25 um long, because an off pfet_01v8 of l 0.15 leaks 25 nA/um at ff_hot
* the true side has one stage more than the complement side, and the narrower complement pull-up
* pays that stage back, so that out of one shifter and outb of another switch together
xcomplement_n inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the input load near 4 fF
xcomplement_p inb in vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.1 l=0.25 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 1.1 against 1.5 in xtrue_p delays inb by the xpre stage
xpre_n inpre in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one gate pair
xpre_p inpre in vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, drives one gate pair
xtrue_n inbuf inpre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xcomplement_n, equal slopes at both input gates
xtrue_p inbuf inpre vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rises the 11 fF input gate in 0.2 ns at ss_cold

* latch, q follows in
xinput_qb qb inbuf tail_qb vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ beats xcross_qb from 1.3 V of gate drive, and l 0.8 leaks a tenth of l 0.5
xinput_q q inb tail_q vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ same as xinput_qb
xbreak_qb tail_qb clampb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ wide, keeps the input source near vss at 1.62 V drive
xbreak_q tail_q clampb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as xbreak_qb, so that both pull-downs match
xcross_qb qb q vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the input pair at ss_cold with vdd5 5.5 V
xcross_q q qb vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xcross_qb

* park on clamp (q low, qb high)
* xbreak opens both pull-downs, so nothing fights the park devices and no static path is left,
* whatever in is and whether vdd18 is up
xclampinv_n clampb clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=0.8 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ l 0.8 for leakage, clamp entry is not timed
xclampinv_p clampb clamp vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the 30 fF of xbreak gates in 0.6 ns
xpark_q q clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four times the current of xcross_q, pulls q down on entry
xpark_qb qb clampb vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds qb directly and loads qb as xpark_q loads q

* out buffer
xout1_n out1 qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, keeps the latch node light, l 0.6 for leakage
xout1_p out1 qb vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, keeps the latch node light
xout2_n out2 out1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper of about 2, l 0.6 for leakage
xout2_p out2 out1 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ taper of about 2
xout3_n out out2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=0.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 30 fF in 0.3 ns at ss_hot, l 0.8 for leakage
xout3_p out out2 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 30 fF in 0.3 ns at ss_hot

* outb buffer
xoutb1_n outb1 q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xout1_n
xoutb1_p outb1 q vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xout1_p
xoutb2_n outb2 outb1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xout2_n
xoutb2_p outb2 outb1 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ same as xout2_p
xoutb3_n outb outb2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.8 l=0.8 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ same as xout3_n
xoutb3_p outb outb2 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as xout3_p
.ends
