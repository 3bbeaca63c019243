coupledpulser deadtime: 4-5-4-3-5-3-4, each level held 25 ns
.param vdd=5 vdd18=1.8
.param hold=25n
.csparam hold={hold}
.include ../spice/coupledpulser.spice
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
xready ready18 0 0 rlogic rlogic ready18_n sky130_fd_sc_hd__inv_1

xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser
xload outa outb cmut

* park state as the starting guess, level shifter latches included
* without the latch entries four ff_cold samples fail every dc stepping and start from a transient operating point
.nodeset v(outa)={0.8*vdd} v(outb)=0 v(xdut.gp5)={vdd} v(xdut.gp4)=0 v(xdut.gn1)=0 v(xdut.gn0)={vdd}
.nodeset v(xdut.xshift_a.q)=0 v(xdut.xshift_a.qb)={vdd} v(xdut.xshift_b.q)=0 v(xdut.xshift_b.qb)={vdd}
.nodeset v(xdut.hold)=0 v(ready18)={vdd18}

.control
set num_threads=1
let stop = 7*hold
save v(vdd5) v(xdut.gp5) v(xdut.gp4) v(xdut.gn1) v(xdut.gn0)
tran 0.1n $&stop

* drive of each switch against the outer rail of its side: on above 0.5 V
let drive_p5 = v(vdd5) - v(xdut.gp5)
let drive_p4 = v(vdd5) - v(xdut.gp4)
let drive_n1 = v(xdut.gn1)
let drive_n0 = v(xdut.gn0)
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

  let deadtime_ns = -99
  if (off_time gt 0) and (on_time gt 0)
    let deadtime_ns = (on_time - off_time)*1e9
  end
  print deadtime_ns
  let k = k + 1
end
.endc
.end
