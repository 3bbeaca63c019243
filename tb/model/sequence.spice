model bench: a level sequence on the analog top or on the model, levels held @HOLD@ ns
.include @HEADER@
@CELLS@
.include @KIT@
.include @FIXTURE@

vsrc5 src5 0 {vdd}
vsrc18 src18 0 {vdd18}
xsupplies src5 src18 r5 r4 r1 r18 rlogic 0 supplies
vi_vdd5 r5 vdd5 0
vi_v4 r4 v4 0
vi_v1 r1 v1 0
vi_vdd18 r18 vdd18 0

vcmd_a cmd_a 0 pwl(@CMD_A@)
vcmd_b cmd_b 0 pwl(@CMD_B@)
xbuf_a cmd_a 0 0 rlogic rlogic sel_a sky130_fd_sc_hd__buf_2
xbuf_b cmd_b 0 0 rlogic rlogic sel_b sky130_fd_sc_hd__buf_2
xready ready18 0 0 rlogic rlogic ready18_n sky130_fd_sc_hd__inv_1

@DUT@
xload outa outb cmut

.control
@PRE@
set num_threads=1
save v(outa) v(outb) v(vdd5) v(v4) v(v1) v(vdd18) v(sel_a) v(sel_b) i(vi_vdd5) i(vi_v4) i(vi_v1) i(vi_vdd18)
tran 0.1n @STOP@n
set filetype=binary
write @RAW@ v(outa) v(outb) v(vdd5) v(v4) v(v1) v(vdd18) v(sel_a) v(sel_b) i(vi_vdd5) i(vi_v4) i(vi_v1) i(vi_vdd18)
.endc
.end
