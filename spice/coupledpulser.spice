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
* the gate nets, outa and outb are wired inside the drawn stage, whose extraction carries them
cwire_hold hold vss 10f
cwire_drive_a drive_a vss 10f
cwire_drive_b drive_b vss 10f
.ends
