.subckt stage pre_p5 pre_p4 pre_n1 pre_n0 gp5 gp4 gn1 gn0 outa outb vdd5 v4 v1 vss

* last driver stages
XMPP5D gp5 pre_p5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fast break of p5
XMNP5D gp5 pre_p5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slower make keeps the dead time
XMPP4D gp4 pre_p4 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ p4 gate is 1.6x p5's
XMNP4D gp4 pre_p4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ make matched to p5's
XMPN1D gn1 pre_n1 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ make matched to p4's
XMNN1D gn1 pre_n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=0.5 ad=1.885 as=1.885 pd=13.58 ps=13.58 $ fast break of n1
XMPN0D gn0 pre_n0 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=17 l=0.5 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ make matched to p5's
XMNN0D gn0 pre_n0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ fast break of the largest gate

* switches
XMP5 outa gp5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ full 5 v drive, no body effect
XMP4 outa gp4 v4 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 4 v drive and 1 v body bias, slowest loop with n1
XMN1 outb gn1 v1 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 4 v drive and 1 v body bias
XMN0 outb gn0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=168 l=0.5 nf=14 ad=24.36 as=27.84 pd=172.06 ps=196.64 $ sized against p4 for the 5-4 dip of outb

.ends
