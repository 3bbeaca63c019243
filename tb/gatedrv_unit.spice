gatedrv unit: drawn gate driver between both level shifters and the stage, 4-5-4-3-5-3-4, each level held 25 ns
.param vdd=5 vdd18=1.8
.param hold=25n
.csparam hold={hold}

* the configuration lists the gate driver alone, so the deck brings the shifters and the stage
.include ../spice/lvlshift.spice
.include ../spice/stage.spice
.include fixture.spice

vsrc5 src5 0 {vdd}
vsrc18 src18 0 {vdd18}
xsupplies src5 src18 vdd5 v4 v1 vdd18 rlogic 0 supplies

* commands through the sequencer's output cell, one edge every hold
vcmd_a cmd_a 0 pwl(0 0 {hold} 0 {hold+0.1n} {vdd18} {2*hold} {vdd18} {2*hold+0.1n} 0
+ {4*hold} 0 {4*hold+0.1n} {vdd18} {5*hold} {vdd18} {5*hold+0.1n} 0)
vcmd_b cmd_b 0 pwl(0 0 {3*hold} 0 {3*hold+0.1n} {vdd18} {4*hold} {vdd18} {4*hold+0.1n} 0
+ {5*hold} 0 {5*hold+0.1n} {vdd18} {6*hold} {vdd18} {6*hold+0.1n} 0)
xbuf_a cmd_a 0 0 rlogic rlogic sel_a sky130_fd_sc_hd__buf_2
xbuf_b cmd_b 0 0 rlogic rlogic sel_b sky130_fd_sc_hd__buf_2

* shifters wired as in the analog top, clamp held low with no hold detector
xshift_a sel_a 0 drive_a drive_a_n vdd18 vdd5 0 lvlshift
xshift_b sel_b 0 drive_b_p drive_b vdd18 vdd5 0 lvlshift

* wire loads between the blocks, as the analog top estimates them
cwire_drive_a drive_a 0 10f
cwire_drive_b drive_b 0 10f
cwire_pre_p5 pre_p5 0 5f
cwire_pre_p4 pre_p4 0 5f
cwire_pre_n1 pre_n1 0 5f
cwire_pre_n0 pre_n0 0 5f

xdut drive_a drive_b pre_p5 pre_p4 pre_n1 pre_n0 vdd5 0 gatedrv
xstage pre_p5 pre_p4 pre_n1 pre_n0 gp5 gp4 gn1 gn0 outa outb vdd5 v4 v1 0 stage
xload outa outb cmut

* park state as the starting guess, level shifter latches included
.nodeset v(outa)={0.8*vdd} v(outb)=0 v(gp5)={vdd} v(gp4)=0 v(gn1)=0 v(gn0)={vdd}
.nodeset v(xshift_a.q)=0 v(xshift_a.qb)={vdd} v(xshift_b.q)=0 v(xshift_b.qb)={vdd}

.control
set num_threads=1
let stop = 7*hold
save v(vdd5) v(gp5) v(gp4) v(gn1) v(gn0)
tran 0.1n $&stop

* drive of each switch against the outer rail of its side: on above 0.5 V
let drive_p5 = v(vdd5) - v(gp5)
let drive_p4 = v(vdd5) - v(gp4)
let drive_n1 = v(gn1)
let drive_n0 = v(gn0)
let threshold = 0.5

* handovers 4-5 5-4 4-3 3-5 (p4 to p5, n1 to n0) 5-3 (p5 to p4, n0 to n1) 3-4
* switches are numbered p5 0, p4 1, n1 2, n0 3
let edge = hold*(1 + vector(6))
compose edge_of values 0 1 2 3 3 4 4 5
compose off_going values 1 0 3 1 2 0 3 2
compose on_going values 0 1 2 0 3 1 2 3

* crossings are found from the samples rather than by meas, so that a missing edge gives the
* sentinel -99 ns, which fails the row, instead of a failed measure that voids the run
let samples = length(time)
let index = vector(samples)
let on_times = vector(8)
let k = 0
while k < 8
  let start = edge[edge_of[k]]
  let window = (time gt start) and (time lt start + hold)

  let code = off_going[k]
  let drive = drive_p5*(code eq 0) + drive_p4*(code eq 1) + drive_n1*(code eq 2) + drive_n0*(code eq 3)
  let first = vecmin(index + samples*not(window and (drive lt threshold)))
  let off_time = -1
  if first < samples
    let before = first - 1
    if drive[before] ge threshold
      let off_time = time[before] + (threshold - drive[before])*(time[first] - time[before])/(drive[first] - drive[before])
    end
  end

  let code = on_going[k]
  let drive = drive_p5*(code eq 0) + drive_p4*(code eq 1) + drive_n1*(code eq 2) + drive_n0*(code eq 3)
  let first = vecmin(index + samples*not(window and (drive gt threshold)))
  let on_time = -1
  if first < samples
    let before = first - 1
    if drive[before] le threshold
      let on_time = time[before] + (threshold - drive[before])*(time[first] - time[before])/(drive[first] - drive[before])
    end
  end

  let on_times[k] = on_time
  let deadtime_ns = -99
  if (off_time gt 0) and (on_time gt 0)
    let deadtime_ns = (on_time - off_time)*1e9
  end
  print deadtime_ns
  let k = k + 1
end

* on-going gates of the two sides in 3-5 and 5-3, as the handover bench takes them
let side_skew_ns = abs(on_times[3] - on_times[4])*1e9
print side_skew_ns
let side_skew_ns = abs(on_times[5] - on_times[6])*1e9
print side_skew_ns
.endc
.end
