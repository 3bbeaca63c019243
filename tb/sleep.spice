coupledpulser sleep: both rails up, parked, 20 us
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

* asleep: the sequencer holds both commands low
vcmd cmd 0 0
xbuf_a cmd 0 0 rlogic rlogic sel_a sky130_fd_sc_hd__buf_2
xbuf_b cmd 0 0 rlogic rlogic sel_b sky130_fd_sc_hd__buf_2
xready ready18 0 0 rlogic rlogic ready18_n sky130_fd_sc_hd__inv_1

xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser
xload outa outb cmut

.control
save i(vi_vdd5) i(vi_v4) i(vi_v1) i(vi_vdd18)
tran 10n 20u
* a rail that takes current back counts by its size, so no rail hides another's leakage
meas tran i5 avg i(vi_vdd5) from=10u to=20u
meas tran i4 avg i(vi_v4) from=10u to=20u
meas tran i1 avg i(vi_v1) from=10u to=20u
meas tran i18 avg i(vi_vdd18) from=10u to=20u
let current_na = (abs(i5) + abs(i4) + abs(i1) + abs(i18)) * 1e9
print current_na
.endc
.end
