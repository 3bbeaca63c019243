stage unit: gate driver, last stages and switches into the element

.param t4=200n t5=600n t6=1000n t7=1400n t8=1800n t9=2200n tstop=2600n
.param tedge=0.3n

* rails
Vsup sup5 0 {vdd}
Rsup sup5 vdd5r 0.5
Csup vdd5r 0 1n
Vsup4 sup4 0 {0.8*vdd}
Rsup4 sup4 v4r 1
Csup4 v4r 0 1n
Vsup1 sup1 0 {0.2*vdd}
Rsup1 sup1 v1r 1
Csup1 v1r 0 1n

* current sense at the block pins
Vi5 vdd5r vdd5 0
Vi4 v4r v4 0
Vi1 v1r v1 0

* commands: 4-5-4-3-5-3-4
Vcmda cmda 0 pwl 0 0 {t4} 0 {t4+tedge} {vdd} {t5} {vdd} {t5+tedge} 0
+ {t7} 0 {t7+tedge} {vdd} {t8} {vdd} {t8+tedge} 0
Vcmdb cmdb 0 pwl 0 {vdd} {t6} {vdd} {t6+tedge} 0 {t7} 0 {t7+tedge} {vdd}
+ {t8} {vdd} {t8+tedge} 0 {t9} 0 {t9+tedge} {vdd}

* input buffers standing in for the level shifter outputs
XPA1 cmda_n cmda vdd5r vdd5r sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA1 cmda_n cmda 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA2 a cmda_n vdd5r vdd5r sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNA2 a cmda_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPB1 cmdb_n cmdb vdd5r vdd5r sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1 cmdb_n cmdb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 b cmdb_n vdd5r vdd5r sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNB2 b cmdb_n 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* blocks
* the drawn stage's own configuration lists no gate driver, so the deck includes its schematic
.include ../spice/gatedrv.spice
Xdrv a b pre_p5 pre_p4 pre_n1 pre_n0 vdd5 0 gatedrv
Xstage pre_p5 pre_p4 pre_n1 pre_n0 gp5 gp4 gn1 gn0 outa outb vdd5 v4 v1 0 stage

* element
Cel outa outb 30p
Cm outa m1 3p
Lm m1 m2 338u
Rm m2 outb 31.8k

.save v(outa) v(outb) v(gp5) v(gp4) v(gn1) v(gn0) v(vdd5) v(v4) v(v1) v(a) v(b)
.save i(vi5) i(vi4) i(vi1)
.tran 0.05n {tstop}

.control
run
let vd = v(outa) - v(outb)

* rail references at the pins
meas tran vp find v(vdd5) at=150n
let vthp = vp - 0.5
let vthn = 0.5

* park-state leakage before the first edge
meas tran i5q avg i(vi5) from=60n to=180n
meas tran i4q avg i(vi4) from=60n to=180n
meas tran i1q avg i(vi1) from=60n to=180n
let leak_na = (abs(i5q) + abs(i4q) + abs(i1q))*1e9

* edges in order 4-5, 5-4, 4-3, 3-5, 5-3, 3-4; level after each: 5 4 3 5 3 4
compose edge values 200n 600n 1000n 1400n 1800n 2200n
compose level values 5 4 3 5 3 4
let rise = vector(6)
let settle = vector(6)
let energy = vector(6)
let k = 0
while k < 6
  let te = edge[k]
  let tend = te + 390n
  let tset = te + 200n
  let tq0 = te - 10n
  meas tran vfrom find vd at=te
  meas tran vto find vd at=tend
  let v10 = vfrom + 0.1*(vto - vfrom)
  let v90 = vfrom + 0.9*(vto - vfrom)
  * a crossing that is never found keeps these, and the edge reads hundreds of ns or more
  let t10 = 0
  let t90 = 1
  meas tran t10 when vd=v10 td=te cross=1
  meas tran t90 when vd=v90 td=te cross=1
  let rise[k] = (t90 - t10)*1e9
  meas tran vset find vd at=tset
  meas tran r5 find v(vdd5) at=tset
  meas tran r4 find v(v4) at=tset
  meas tran r1 find v(v1) at=tset
  let target = r5
  if level[k] = 4
    let target = r4
  end
  if level[k] = 3
    let target = r4 - r1
  end
  let settle[k] = abs(vset - target)*1e3
  meas tran e5 integ i(vi5) from=tq0 to=tend
  meas tran e4 integ i(vi4) from=tq0 to=tend
  meas tran e1 integ i(vi1) from=tq0 to=tend
  let energy[k] = (vp*e5 + 0.8*vp*e4 + 0.2*vp*e1)*1e12
  if k = 3
    let q5_35_pc = e5*1e12
  end
  let k = k + 1
end

* dead times, judged against the outer rail of each side
* a missing crossing leaves off at 1 s and on at 0 (pmos) or -1 s (nmos),
* so its dead time reads negative and its skew hundreds of ns or more
let off4a = 1
meas tran off4a when v(gp4)=vthp rise=1 td=200n
let on5a = 0
meas tran on5a when v(gp5)=vthp fall=1 td=200n
let off4b = 1
meas tran off4b when v(gp4)=vthp rise=1 td=1400n
let on5b = 0
meas tran on5b when v(gp5)=vthp fall=1 td=1400n
let off5a = 1
meas tran off5a when v(gp5)=vthp rise=1 td=600n
let on4a = 0
meas tran on4a when v(gp4)=vthp fall=1 td=600n
let off5b = 1
meas tran off5b when v(gp5)=vthp rise=1 td=1800n
let on4b = 0
meas tran on4b when v(gp4)=vthp fall=1 td=1800n
let off1a = 1
meas tran off1a when v(gn1)=vthn fall=1 td=1400n
let on0a = -1
meas tran on0a when v(gn0)=vthn rise=1 td=1400n
let off1b = 1
meas tran off1b when v(gn1)=vthn fall=1 td=2200n
let on0b = -1
meas tran on0b when v(gn0)=vthn rise=1 td=2200n
let off0a = 1
meas tran off0a when v(gn0)=vthn fall=1 td=1000n
let on1a = -1
meas tran on1a when v(gn1)=vthn rise=1 td=1000n
let off0b = 1
meas tran off0b when v(gn0)=vthn fall=1 td=1800n
let on1b = -1
meas tran on1b when v(gn1)=vthn rise=1 td=1800n
let dp45 = (on5a - off4a)*1e9
let dp45b = (on5b - off4b)*1e9
let dp54 = (on4a - off5a)*1e9
let dp54b = (on4b - off5b)*1e9
let dn10 = (on0a - off1a)*1e9
let dn10b = (on0b - off1b)*1e9
let dn01 = (on1a - off0a)*1e9
let dn01b = (on1b - off0b)*1e9
let skew_35_ns = (on5b - on0a)*1e9
let skew_53_ns = (on4b - on1b)*1e9

* terminal excursions and peak gate-source voltages
let over = vecmax(v(outa) - v(vdd5))*1e3
let under = vecmax(-v(outb))*1e3
let srca = (v(vdd5) + v(outa) + abs(v(vdd5) - v(outa)))/2
let src4 = (v(v4) + v(outa) + abs(v(v4) - v(outa)))/2
let srcb = (v(v1) + v(outb) - abs(v(v1) - v(outb)))/2
let src0 = (v(outb) - abs(v(outb)))/2
let vgs_max_p5 = vecmax(srca - v(gp5))
let vgs_max_p4 = vecmax(src4 - v(gp4))
let vgs_max_n1 = vecmax(v(gn1) - srcb)
let vgs_max_n0 = vecmax(v(gn0) - src0)

let tr_45_ns = rise[0]
let tr_54_ns = rise[1]
let tr_43_ns = rise[2]
let tr_35_ns = rise[3]
let tr_53_ns = rise[4]
let tr_34_ns = rise[5]
let settle_mv = vecmax(settle)
echo "tr_45_ns = $&tr_45_ns"
echo "tr_54_ns = $&tr_54_ns"
echo "tr_43_ns = $&tr_43_ns"
echo "tr_35_ns = $&tr_35_ns"
echo "tr_53_ns = $&tr_53_ns"
echo "tr_34_ns = $&tr_34_ns"
echo "transition_ns = $&tr_45_ns"
echo "transition_ns = $&tr_54_ns"
echo "transition_ns = $&tr_43_ns"
echo "transition_ns = $&tr_35_ns"
echo "transition_ns = $&tr_53_ns"
echo "transition_ns = $&tr_34_ns"
echo "settle_mv = $&settle_mv"
echo "q5_35_pc = $&q5_35_pc"
echo "dead_p45_ns = $&dp45 $&dp45b"
echo "dead_p54_ns = $&dp54 $&dp54b"
echo "dead_n10_ns = $&dn10 $&dn10b"
echo "dead_n01_ns = $&dn01 $&dn01b"
echo "skew_35_ns = $&skew_35_ns"
echo "skew_53_ns = $&skew_53_ns"
echo "outa_over_mv = $&over"
echo "outb_under_mv = $&under"
echo "vgs_max_p5 = $&vgs_max_p5"
echo "vgs_max_p4 = $&vgs_max_p4"
echo "vgs_max_n1 = $&vgs_max_n1"
echo "vgs_max_n0 = $&vgs_max_n0"
echo "leak_na = $&leak_na"
echo "energy_pj = $&energy"
.endc
.end
