coupledpulser ramps: one order of supply ramps a run, chosen by ramp_order
.param vdd=5 vdd18=1.8 ramp_order=1
.include ../spice/coupledpulser.spice
.include fixture.spice

* ramp_order  up first  down first  pd
*     1        vdd5      vdd18      low
*     2        vdd18     vdd5       low
*     3        vdd5      vdd5       high, clock stopped
*     4        vdd18     vdd18      high, clock stopped
vsrc5 src5 0 pwl(0 0 {0.5u + 3u*((ramp_order==2)||(ramp_order==4))} 0 {2.5u + 3u*((ramp_order==2)||(ramp_order==4))} {vdd}
+ {7.5u + 3u*((ramp_order==1)||(ramp_order==4))} {vdd} {9.5u + 3u*((ramp_order==1)||(ramp_order==4))} 0 13.5u 0)
vsrc18 src18 0 pwl(0 0 {0.5u + 3u*((ramp_order==1)||(ramp_order==3))} 0 {2.5u + 3u*((ramp_order==1)||(ramp_order==3))} {vdd18}
+ {7.5u + 3u*((ramp_order==2)||(ramp_order==3))} {vdd18} {9.5u + 3u*((ramp_order==2)||(ramp_order==3))} 0 13.5u 0)
xsupplies src5 src18 r5 r4 r1 r18 rlogic 0 supplies
vi_vdd5 r5 vdd5 0
vi_v4 r4 v4 0
vi_v1 r1 v1 0
vi_vdd18 r18 vdd18 0

vclk clk 0 pulse(0 {vdd18*(ramp_order<=2)} 5n 0.1n 0.1n 6.15n 12.5n)
vpd pd 0 {vdd18*(ramp_order>=3)}
vsym1 sym1 0 0
vsym0 sym0 0 0
xseq clk pd sym1 sym0 ready18 sel_a sel_b sym_err rlogic 0 sequencer

xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser
xload outa outb cmut

.control
save v(outa) v(outb) v(vdd5) v(vdd18) i(vi_vdd18) v(xdut.gp5) v(xdut.gp4) v(xdut.gn1) v(xdut.gn0)
tran 1n 13.5u 0 200p
set filetype=binary
write ramps.raw v(outa) v(outb) v(vdd5) v(vdd18)

* wherever the 5 V rail is above 3 V
let up5 = v(vdd5) gt 3
let held = abs(v(outa) - v(outb) - 0.8 * v(vdd5)) * up5
meas tran held_max max held from=0 to=13.5u
let hold_error_mv = held_max * 1000
print hold_error_mv

* park state: gp5 and gn0 at the 5 V rail, gp4 and gn1 at ground
let gate_p5 = abs(v(vdd5) - v(xdut.gp5))
let gate_p4 = abs(v(xdut.gp4))
let gate_n1 = abs(v(xdut.gn1))
let gate_n0 = abs(v(vdd5) - v(xdut.gn0))
let worst_ab = gate_p5 * (gate_p5 ge gate_p4) + gate_p4 * (gate_p4 gt gate_p5)
let worst_cd = gate_n1 * (gate_n1 ge gate_n0) + gate_n0 * (gate_n0 gt gate_n1)
let worst = worst_ab * (worst_ab ge worst_cd) + worst_cd * (worst_cd gt worst_ab)
let gate_share = 100 * worst * up5 / (v(vdd5) + 1 - up5)
meas tran gate_max max gate_share from=0 to=13.5u
let gate_error_pct = gate_max
print gate_error_pct

* vdd18 current while the 5 V rail is down and vdd18 is up
meas tran vdd18_top max v(vdd18) from=0 to=13.5u
let window = (v(vdd5) lt 0.5) * (v(vdd18) gt 0.95 * vdd18_top)
let drawn = i(vi_vdd18) * window
meas tran window_s integ window from=0 to=13.5u
meas tran drawn_c integ drawn from=0 to=13.5u
if window_s > 100n
  let vdd18_off_ua = abs(drawn_c / window_s) * 1e6
  print vdd18_off_ua
end
.endc
.end
