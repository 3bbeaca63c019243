coupledpulser burst: wake, 0 x8, +1 x4, -1 x4, +1 x4, -1 x4, 0 x4, -1 x4, 0 x4, +1 x4, 0 x8, sleep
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

* 80 MHz clock, rising edges at 5.05 ns + k 12.5 ns; symbol k is sampled on edge k + 4
vclk clk 0 pulse(0 {vdd18} 5n 0.1n 0.1n 6.15n 12.5n)
vpd pd 0 pwl(0 {vdd18} 20n {vdd18} 20.1n 0 661.3n 0 661.4n {vdd18})
vsym1 sym1 0 pwl(0 0 198.8n 0 198.9n {vdd18} 248.8n {vdd18} 248.9n 0 298.8n 0 298.9n {vdd18} 348.8n {vdd18} 348.9n 0 398.8n 0 398.9n {vdd18} 448.8n {vdd18} 448.9n 0)
vsym0 sym0 0 pwl(0 0 148.8n 0 148.9n {vdd18} 348.8n {vdd18} 348.9n 0 398.8n 0 398.9n {vdd18} 448.8n {vdd18} 448.9n 0 498.8n 0 498.9n {vdd18} 548.8n {vdd18} 548.9n 0)
xseq clk pd sym1 sym0 ready18 sel_a sel_b sym_err rlogic 0 sequencer

xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser
xload outa outb cmut

.control
save v(outa) v(outb) v(vdd5) v(v4) v(v1) v(sel_a) v(sel_b)
tran 0.1n 750n
set filetype=binary
write burst.raw v(outa) v(outb) v(vdd5) v(sel_a) v(sel_b)

* each hold against its rail difference at its last clock edge
let diff = v(outa) - v(outb)
let err5 = abs(diff - v(vdd5))
let err4 = abs(diff - v(v4))
let err3 = abs(diff - v(v4) + v(v1))
meas tran h1 find err5 at=205.05n
meas tran h2 find err3 at=255.05n
meas tran h3 find err5 at=305.05n
meas tran h4 find err3 at=355.05n
meas tran h5 find err4 at=405.05n
meas tran h6 find err3 at=455.05n
meas tran h7 find err4 at=505.05n
meas tran h8 find err5 at=555.05n
meas tran h9 find err4 at=655.05n
let holds_ok = (h1 lt 0.1) + (h2 lt 0.1) + (h3 lt 0.1) + (h4 lt 0.1) + (h5 lt 0.1) + (h6 lt 0.1) + (h7 lt 0.1) + (h8 lt 0.1) + (h9 lt 0.1)
print holds_ok
.endc
.end
