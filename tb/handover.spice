coupledpulser handover: 4-3-5-3-4, 4-3 and 3-5 held 400 ns, 5-3 held 100 ns
.param vdd=5 vdd18=1.8
.include ../spice/coupledpulser.spice
.include fixture.spice

vsrc5 src5 0 {vdd}
vsrc18 src18 0 {vdd18}
xsupplies src5 src18 r5 r4 r1 r18 rlogic 0 supplies
vi_vdd5 r5 vdd5 0
vi_v4 r4 v4 0
vi_v1 r1 v1 0
vi_vdd18 r18 vdd18 0

* commands through the sequencer's output cell; edges at 100 500 910 1010 ns
vcmd_a cmd_a 0 pwl(0 0 500n 0 500.1n {vdd18} 910n {vdd18} 910.1n 0)
vcmd_b cmd_b 0 pwl(0 0 100n 0 100.1n {vdd18} 500n {vdd18} 500.1n 0 910n 0 910.1n {vdd18} 1010n {vdd18} 1010.1n 0)
xbuf_a cmd_a 0 0 rlogic rlogic sel_a sky130_fd_sc_hd__buf_2
xbuf_b cmd_b 0 0 rlogic rlogic sel_b sky130_fd_sc_hd__buf_2
xready ready18 0 0 rlogic rlogic ready18_n sky130_fd_sc_hd__inv_1

xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser
xload outa outb cmut

* park state as the starting guess, since one ff_cold sample fails every dc stepping without it
.nodeset v(outa)={0.8*vdd} v(outb)=0 v(xdut.gp5)={vdd} v(xdut.gp4)=0 v(xdut.gn1)=0 v(xdut.gn0)={vdd}
.nodeset v(xdut.xshift_a.q)=0 v(xdut.xshift_a.qb)={vdd} v(xdut.xshift_b.q)=0 v(xdut.xshift_b.qb)={vdd}
.nodeset v(xdut.hold)=0 v(ready18)={vdd18}

.control
save v(outa) v(outb) v(vdd5) i(vi_vdd5) v(xdut.gp5) v(xdut.gp4) v(xdut.gn1) v(xdut.gn0)
tran 0.1n 1110n

* 5 V rail charge of 3-to-5
meas tran q35 integ i(vi_vdd5) from=490n to=900n
let q5_35_pc = q35 * 1e12
print q5_35_pc

* drive of each switch against the outer rail of its side: on above 0.5 V
let on_p5 = v(vdd5) - v(xdut.gp5)
let on_p4 = v(vdd5) - v(xdut.gp4)
let on_n1 = v(xdut.gn1)
let on_n0 = v(xdut.gn0)

* 4-3: N0 off, then N1 on
meas tran off_n0_43 when on_n0=0.5 fall=1 td=100n
meas tran on_n1_43 when on_n1=0.5 rise=1 td=100n
* 3-5: P4 and N1 off, then P5 and N0 on
meas tran off_p4_35 when on_p4=0.5 fall=1 td=500n
meas tran on_p5_35 when on_p5=0.5 rise=1 td=500n
meas tran off_n1_35 when on_n1=0.5 fall=1 td=500n
meas tran on_n0_35 when on_n0=0.5 rise=1 td=500n
* 5-3: P5 and N0 off, then P4 and N1 on
meas tran off_p5_53 when on_p5=0.5 fall=1 td=910n
meas tran on_p4_53 when on_p4=0.5 rise=1 td=910n
meas tran off_n0_53 when on_n0=0.5 fall=1 td=910n
meas tran on_n1_53 when on_n1=0.5 rise=1 td=910n
* 3-4: N1 off, then N0 on
meas tran off_n1_34 when on_n1=0.5 fall=1 td=1010n
meas tran on_n0_34 when on_n0=0.5 rise=1 td=1010n

let deadtime_ns = (on_n1_43 - off_n0_43) * 1e9
print deadtime_ns
let deadtime_ns = (on_p5_35 - off_p4_35) * 1e9
print deadtime_ns
let deadtime_ns = (on_n0_35 - off_n1_35) * 1e9
print deadtime_ns
let deadtime_ns = (on_p4_53 - off_p5_53) * 1e9
print deadtime_ns
let deadtime_ns = (on_n1_53 - off_n0_53) * 1e9
print deadtime_ns
let deadtime_ns = (on_n0_34 - off_n1_34) * 1e9
print deadtime_ns

* on-going gates of the two sides in 3-5 and 5-3
let side_skew_ns = abs(on_p5_35 - on_n0_35) * 1e9
print side_skew_ns
let side_skew_ns = abs(on_p4_53 - on_n1_53) * 1e9
print side_skew_ns

* terminal excursions past the outer rails
let over = (v(outa) - v(vdd5)) * (v(outa) gt v(vdd5))
let under = -v(outb) * (v(outb) lt 0)
meas tran over_max max over from=50n to=1110n
meas tran under_max max under from=50n to=1110n
let outa_over_mv = over_max * 1000
let outb_under_mv = under_max * 1000
print outa_over_mv outb_under_mv
.endc
.end
