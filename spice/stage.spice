.subckt stage pre_p5 pre_p4 pre_n1 pre_n0 gp5 gp4 gn1 gn0 outa outb vdd5 v4 v1 vss

* last driver stages, four fingers each as drawn
XMPP5D gp5 pre_p5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ fast break of p5
XMNP5D gp5 pre_p5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=4 ad=0.725 as=1.0875 pd=6.16 ps=9.24 $ slower make keeps the dead time
XMPP4D gp4 pre_p4 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=17 l=0.5 nf=4 ad=2.465 as=3.6975 pd=18.16 ps=27.24 $ p4 gate is 1.6x p5's
XMNP4D gp4 pre_p4 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.5 nf=4 ad=1.0875 as=1.63125 pd=8.66 ps=12.99 $ make matched to p5's
XMPN1D gn1 pre_n1 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ slower than p4 make, so outb does not lift outa past vdd5 in 5-3
XMNN1D gn1 pre_n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=0.5 nf=4 ad=0.9425 as=1.41375 pd=7.66 ps=11.49 $ fast break of n1
XMPN0D gn0 pre_n0 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=17 l=0.5 nf=4 ad=2.465 as=3.6975 pd=18.16 ps=27.24 $ make matched to p5's
XMNN0D gn0 pre_n0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=13 l=0.5 nf=4 ad=1.885 as=2.8275 pd=14.16 ps=21.24 $ fast break of the largest gate

* switches
XMP5 outa gp5 vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ full 5 v drive, no body effect
XMP4 outa gp4 v4 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ 4 v drive and 1 v body bias, slowest loop with n1
XMN1 outb gn1 v1 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 4 v drive and 1 v body bias
XMN0 outb gn0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=168 l=0.5 nf=14 ad=24.36 as=27.84 pd=172.06 ps=196.64 $ sized against p4 for the 5-4 dip of outb

* hold capacitor
XMCB outb v4 outb vss sky130_fd_pr__nfet_g5v0d10v5 w=170.25 l=2 nf=15 ad=26.332 as=26.332 pd=186.24 ps=186.24 $ holds the open pair against the channel charge of the last switch to break in 3-5 and 5-3, inverted from v4 over outb's 0 to 1.1 v so it draws nothing from vdd5

.ends
