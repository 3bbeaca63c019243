* coupledpulser analog top
.include lvlshift.spice
.include gatedrv.spice
.include stage.spice
.include holddet.spice

.subckt coupledpulser vdd18 vdd5 v4 v1 vss sel_a sel_b ready18 outa outb
* side B takes its shifter's complementary output, so both sides launch 3-5 and 5-3 on one kind of edge
xshift_a sel_a hold drive_a drive_a_n vdd18 vdd5 vss lvlshift
xshift_b sel_b hold drive_b_p drive_b vdd18 vdd5 vss lvlshift
xdriver drive_a drive_b pre_p5 pre_p4 pre_n1 pre_n0 vdd5 vss gatedrv
xstage pre_p5 pre_p4 pre_n1 pre_n0 gp5 gp4 gn1 gn0 outa outb vdd5 v4 v1 vss stage
xhold vdd18 hold ready18 vdd5 vss holddet

* estimated wire loads between the blocks
* every block is drawn and its extraction carries its own wiring; these nets run between the cells
* until the macro is assembled, each as about 50 um of metal 2 beside a ground strap
cwire_hold hold vss 10f $ detector to both shifters' clamp inputs
cwire_drive_a drive_a vss 10f $ shifter a to the driver's side a input
cwire_drive_b drive_b vss 10f $ shifter b to the driver's side b input
cwire_pre_p5 pre_p5 vss 5f $ the driver's outputs face the stage's inputs across about 20 um
cwire_pre_p4 pre_p4 vss 5f
cwire_pre_n1 pre_n1 vss 5f
cwire_pre_n0 pre_n0 vss 5f
.ends
