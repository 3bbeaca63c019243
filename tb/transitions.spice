coupledpulser transitions: 4-5-4-3-5-3-4, each level held 400 ns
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

* commands through the sequencer's output cell
vcmd_a cmd_a 0 pwl(0 0 300n 0 300.1n {vdd18} 700n {vdd18} 700.1n 0 1500n 0 1500.1n {vdd18} 1900n {vdd18} 1900.1n 0)
vcmd_b cmd_b 0 pwl(0 0 1100n 0 1100.1n {vdd18} 1500n {vdd18} 1500.1n 0 1900n 0 1900.1n {vdd18} 2300n {vdd18} 2300.1n 0)
xbuf_a cmd_a 0 0 rlogic rlogic sel_a sky130_fd_sc_hd__buf_2
xbuf_b cmd_b 0 0 rlogic rlogic sel_b sky130_fd_sc_hd__buf_2
xready ready18 0 0 rlogic rlogic ready18_n sky130_fd_sc_hd__inv_1

xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser
xload outa outb cmut

.control
save v(outa) v(outb) v(vdd5) v(v4) v(v1) v(vdd18) v(sel_a) v(sel_b) i(vi_vdd5) i(vi_v4) i(vi_v1) i(vi_vdd18) v(xdut.gp5) v(xdut.gp4) v(xdut.gn1) v(xdut.gn0)
tran 0.1n 2700n
set filetype=binary
write transitions.raw v(outa) v(outb) v(vdd5) v(v4) v(v1) v(vdd18) v(sel_a) v(sel_b) i(vi_vdd5) i(vi_v4) i(vi_v1) i(vi_vdd18)

let diff = v(outa) - v(outb)
let lev5 = v(vdd5)
let lev4 = v(v4)
let lev3 = v(v4) - v(v1)

* levels before each edge: 4 5 4 3 5 3 4 at 300 700 1100 1500 1900 2300 ns
meas tran l5 find lev5 at=290n
meas tran l4 find lev4 at=290n
meas tran l3 find lev3 at=290n

* 10 to 90% of each step, listed as 3-4 4-5 3-5 4-3 5-4 5-3
let lo = l3 + 0.1 * (l4 - l3)
let hi = l3 + 0.9 * (l4 - l3)
meas tran t34 trig diff val=$&lo rise=1 td=2300n targ diff val=$&hi rise=1 td=2300n
let lo = l4 + 0.1 * (l5 - l4)
let hi = l4 + 0.9 * (l5 - l4)
meas tran t45 trig diff val=$&lo rise=1 td=300n targ diff val=$&hi rise=1 td=300n
let lo = l3 + 0.1 * (l5 - l3)
let hi = l3 + 0.9 * (l5 - l3)
meas tran t35 trig diff val=$&lo rise=1 td=1500n targ diff val=$&hi rise=1 td=1500n
let lo = l4 - 0.1 * (l4 - l3)
let hi = l4 - 0.9 * (l4 - l3)
meas tran t43 trig diff val=$&lo fall=1 td=1100n targ diff val=$&hi fall=1 td=1100n
let lo = l5 - 0.1 * (l5 - l4)
let hi = l5 - 0.9 * (l5 - l4)
meas tran t54 trig diff val=$&lo fall=1 td=700n targ diff val=$&hi fall=1 td=700n
let lo = l5 - 0.1 * (l5 - l3)
let hi = l5 - 0.9 * (l5 - l3)
meas tran t53 trig diff val=$&lo fall=1 td=1900n targ diff val=$&hi fall=1 td=1900n
let transition_ns = t34 * 1e9
print transition_ns
let transition_ns = t45 * 1e9
print transition_ns
let transition_ns = t35 * 1e9
print transition_ns
let transition_ns = t43 * 1e9
print transition_ns
let transition_ns = t54 * 1e9
print transition_ns
let transition_ns = t53 * 1e9
print transition_ns

* settled level 200 ns after each edge, against the rail difference at that moment
let err5 = abs(diff - lev5)
let err4 = abs(diff - lev4)
let err3 = abs(diff - lev3)
meas tran s45 find err5 at=500n
meas tran s54 find err4 at=900n
meas tran s43 find err3 at=1300n
meas tran s35 find err5 at=1700n
meas tran s53 find err3 at=2100n
meas tran s34 find err4 at=2500n
let settle_error_mv = s34 * 1000
print settle_error_mv
let settle_error_mv = s45 * 1000
print settle_error_mv
let settle_error_mv = s35 * 1000
print settle_error_mv
let settle_error_mv = s43 * 1000
print settle_error_mv
let settle_error_mv = s54 * 1000
print settle_error_mv
let settle_error_mv = s53 * 1000
print settle_error_mv

* terminal excursions past the outer rails
let over = (v(outa) - v(vdd5)) * (v(outa) gt v(vdd5))
let under = -v(outb) * (v(outb) lt 0)
meas tran over_max max over from=250n to=2700n
meas tran under_max max under from=250n to=2700n
let outa_over_mv = over_max * 1000
let outb_under_mv = under_max * 1000
print outa_over_mv outb_under_mv

* peak gate drive of each switch, from its outer terminal
let src_p5 = v(vdd5) * (v(vdd5) ge v(outa)) + v(outa) * (v(outa) gt v(vdd5))
let src_p4 = v(v4) * (v(v4) ge v(outa)) + v(outa) * (v(outa) gt v(v4))
let src_n1 = v(v1) * (v(v1) le v(outb)) + v(outb) * (v(outb) lt v(v1))
let src_n0 = v(outb) * (v(outb) lt 0)
let vgs_p5 = src_p5 - v(xdut.gp5)
let vgs_p4 = src_p4 - v(xdut.gp4)
let vgs_n1 = v(xdut.gn1) - src_n1
let vgs_n0 = v(xdut.gn0) - src_n0
meas tran vgs_max_p5 max vgs_p5 from=250n to=2700n
meas tran vgs_max_p4 max vgs_p4 from=250n to=2700n
meas tran vgs_max_n1 max vgs_n1 from=250n to=2700n
meas tran vgs_max_n0 max vgs_n0 from=250n to=2700n

* time any switch spends above the 5.5 v gate rating
* a switch held on from a 5.5 v rail sits at the rating itself, so only 50 mV past it counts
let vgs_over = ((vgs_p5 gt 5.55) + (vgs_p4 gt 5.55) + (vgs_n1 gt 5.55) + (vgs_n0 gt 5.55)) gt 0
meas tran vgs_over_s integ vgs_over from=250n to=2700n
let vgs_over_ns = vgs_over_s * 1e9
print vgs_over_ns
.endc
.end
