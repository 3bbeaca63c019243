coupledpulser back-power: vdd18 up, 5 V source opened through 1 Mohm
.param vdd=5 vdd18=1.8
.include ../spice/coupledpulser.spice
.include fixture.spice

vsrc5 src5 0 0
vsrc18 src18 0 pwl(0 0 2u {vdd18})
xsupplies src5 src18 r5 r4 r1 r18 rlogic 0 supplies
ropen r5 vdd5 1meg
vi_v4 r4 v4 0
vi_v1 r1 v1 0
vi_vdd18 r18 vdd18 0

vcmd cmd 0 0
xbuf_a cmd 0 0 rlogic rlogic sel_a sky130_fd_sc_hd__buf_2
xbuf_b cmd 0 0 rlogic rlogic sel_b sky130_fd_sc_hd__buf_2
xready ready18 0 0 rlogic rlogic ready18_n sky130_fd_sc_hd__inv_1

xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser
xload outa outb cmut

.control
save v(vdd5) i(vi_vdd18)
tran 10n 20u
* the peak includes the charge coupled in while vdd18 rises
meas tran float_max max v(vdd5) from=0 to=20u
let vdd5_float_mv = float_max * 1000
print vdd5_float_mv
meas tran i18 avg i(vi_vdd18) from=10u to=20u
let vdd18_alone_ua = abs(i18) * 1e6
print vdd18_alone_ua
.endc
.end
