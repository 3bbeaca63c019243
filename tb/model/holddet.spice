model fit: hold detector alone, its bias current on each rail
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @FIXTURE@

vsrc5 src5 0 {vdd}
vsrc18 src18 0 {vdd18}
xsupplies src5 src18 r5 r4 r1 r18 rlogic 0 supplies
vi_vdd5 r5 vdd5 0
vi_vdd18 r18 vdd18 0

xhold vdd18 hold ready18 vdd5 0 holddet
cwire_hold hold 0 10f
* gates of the clamp inputs of both level shifters
chold_load hold 0 10f
xready ready18 0 0 rlogic rlogic ready18_n sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd5) v(vdd18) v(hold) v(ready18) i(vi_vdd5) i(vi_vdd18)
tran 0.1n 300n
set filetype=binary
write holddet.raw v(vdd5) v(vdd18) v(hold) v(ready18) i(vi_vdd5) i(vi_vdd18)
.endc
.end
