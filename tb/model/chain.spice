model fit: level shifters, gate driver and stage, sel to each gate
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @FIXTURE@

vsrc5 src5 0 {vdd}
vsrc18 src18 0 {vdd18}
xsupplies src5 src18 r5 r4 r1 r18 rlogic 0 supplies
vi_vdd5 r5 vdd5 0
vi_v4 r4 v4 0
vi_v1 r1 v1 0
vi_vdd18 r18 vdd18 0

* 4-5-4-3-4, one edge of each kind
vcmd_a cmd_a 0 pwl(0 0 300n 0 300.1n {vdd18} 500n {vdd18} 500.1n 0)
vcmd_b cmd_b 0 pwl(0 0 700n 0 700.1n {vdd18} 900n {vdd18} 900.1n 0)
xbuf_a cmd_a 0 0 rlogic rlogic sel_a sky130_fd_sc_hd__buf_2
xbuf_b cmd_b 0 0 rlogic rlogic sel_b sky130_fd_sc_hd__buf_2

* the hold detector is left out, so its output is held low here
rhold hold 0 1k

xshift_a sel_a hold drive_a drive_a_n vdd18 vdd5 0 lvlshift
xshift_b sel_b hold drive_b_p drive_b vdd18 vdd5 0 lvlshift
xdriver drive_a drive_b pre_p5 pre_p4 pre_n1 pre_n0 vdd5 0 gatedrv
xstage pre_p5 pre_p4 pre_n1 pre_n0 gp5 gp4 gn1 gn0 outa outb vdd5 v4 v1 0 stage
cwire_hold hold 0 10f
cwire_drive_a drive_a 0 10f
cwire_drive_b drive_b 0 10f

.control
set num_threads=1
save v(outa) v(outb) v(vdd5) v(v4) v(v1) v(vdd18) v(sel_a) v(sel_b) i(vi_vdd5) i(vi_v4) i(vi_v1) i(vi_vdd18) v(gp5) v(gp4) v(gn1) v(gn0)
tran 0.1n 1100n
set filetype=binary
write chain.raw v(outa) v(outb) v(vdd5) v(v4) v(v1) v(vdd18) v(sel_a) v(sel_b) i(vi_vdd5) i(vi_v4) i(vi_v1) i(vi_vdd18) v(gp5) v(gp4) v(gn1) v(gn0)
.endc
.end
