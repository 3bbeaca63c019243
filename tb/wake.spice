coupledpulser wake: 1 us awake at 0, 1 us asleep, release with +1 waiting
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

* 80 MHz clock, rising edges at 5.05 ns + k 12.5 ns
vclk clk 0 pulse(0 {vdd18} 5n 0.1n 0.1n 6.15n 12.5n)
vpd pd 0 pwl(0 {vdd18} 50n {vdd18} 50.1n 0 1050n 0 1050.1n {vdd18} 2050n {vdd18} 2050.1n 0)
vsym1 sym1 0 0
vsym0 sym0 0 pwl(0 0 1500n 0 1500.1n {vdd18})
xseq clk pd sym1 sym0 ready18 sel_a sel_b sym_err rlogic 0 sequencer

xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser
xload outa outb cmut

.control
save v(outa) v(outb) v(vdd5) v(vdd18) v(sel_a) v(pd)
tran 0.1n 2300n
set filetype=binary
write wake.raw v(outa) v(outb) v(vdd5) v(vdd18) v(sel_a) v(pd)

let diff = v(outa) - v(outb)
meas tran l5 find v(vdd5) at=2000n
meas tran l18 find v(vdd18) at=2000n
let h18 = 0.5 * l18
let v90 = 0.8 * l5 + 0.9 * 0.2 * l5
meas tran t_release when v(pd)=$&h18 fall=1 td=2000n
meas tran t_edge when diff=$&v90 rise=1 td=2000n
let release_ns = (t_edge - t_release) * 1e9
print release_ns

* output held at 0.8 of the 5 V rail until the first commanded edge
meas tran t_command when v(sel_a)=$&h18 rise=1 td=2000n
let held = abs(diff - 0.8 * v(vdd5))
meas tran held_max max held from=100n to=$&t_command
let hold_error_mv = held_max * 1000
print hold_error_mv
.endc
.end
