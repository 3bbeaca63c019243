model fit: stage alone, output capacitances and switch on-conductances
.include @HEADER@
.include @NETLIST@
.include @FIXTURE@

vsrc5 src5 0 {vdd}
vsrc18 src18 0 {vdd18}
xsupplies src5 src18 r5 r4 r1 r18 rlogic 0 supplies
vi_vdd5 r5 vdd5 0
vi_v4 r4 v4 0
vi_v1 r1 v1 0

* last-stage inputs: all switches off to 300 ns, then p5 and n0 on, then p4 and n1 on
vpre_p5 src_p5 0 pwl(0 0 320n 0 320.2n {vdd} 520n {vdd} 520.2n 0)
vpre_p4 src_p4 0 pwl(0 0 560n 0 560.2n {vdd})
vpre_n1 src_n1 0 pwl(0 {vdd} 560n {vdd} 560.2n 0)
vpre_n0 src_n0 0 pwl(0 {vdd} 320n {vdd} 320.2n 0 520n 0 520.2n {vdd})
rpre_p5 src_p5 pre_p5 100
rpre_p4 src_p4 pre_p4 100
rpre_n1 src_n1 pre_n1 100
rpre_n0 src_n0 pre_n0 100

* outputs: swept over their own range while open, then held 50 mV off the rail of the switch that is on
vforce_a force_a 0 pwl(0 {0.8*vdd} 100n {0.8*vdd} 200n {vdd} 300n {vdd} 310n {vdd-0.05} 520n {vdd-0.05} 530n {0.8*vdd+0.05})
vforce_b force_b 0 pwl(0 0 100n 0 200n {0.2*vdd} 300n {0.2*vdd} 310n 0.05 520n 0.05 530n {0.2*vdd-0.05})
rforce_a force_a outa 1
rforce_b force_b outb 1

xstage pre_p5 pre_p4 pre_n1 pre_n0 gp5 gp4 gn1 gn0 outa outb vdd5 v4 v1 0 stage

.control
set num_threads=1
save v(outa) v(outb) v(vdd5) v(v4) v(v1) i(vforce_a) i(vforce_b) v(gp5) v(gp4) v(gn1) v(gn0)
tran 0.1n 750n
set filetype=binary
write stage.raw v(outa) v(outb) v(vdd5) v(v4) v(v1) i(vforce_a) i(vforce_b) v(gp5) v(gp4) v(gn1) v(gn0)
.endc
.end
