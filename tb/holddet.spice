holddet testbench
.csparam rail5={vdd}
.csparam rail18={vdd18}
.include ../spice/lvlshift.spice

* rails
* vdd5 up in 1 us with vdd18 absent, vdd18 up and down in 200 us each, vdd5 down,
* vdd5 up in 100 us with vdd18 absent, then vdd18 alone and vdd5 up in 100 us under it
vsupply5 supply5 0 pwl(0 0 1u 0 2u {vdd} 600u {vdd} 610u 0 620u 0 720u {vdd} 780u {vdd} 790u 0 840u 0 940u {vdd})
rsupply5 supply5 rail5 10
csupply5 rail5 0 1n
vsupply18 supply18 0 pwl(0 0 80u 0 280u {vdd18} 360u {vdd18} 560u 0 790u 0 800u {vdd18})
rsupply18 supply18 rail18 10
csupply18 rail18 0 1n

* current sense at the holddet pins
vsense5 rail5 vdd5 0
vsense18 rail18 vdd18 0

xdut vdd18 hold ready18 vdd5 0 holddet

* loads: the clamp inputs of both level shifters, their inputs held low by a logic buffer
vselect select 0 0
xbuffer select 0 0 rail18 rail18 select_buffer sky130_fd_sc_hd__buf_2
xshift_a select_buffer hold out_a outb_a rail18 rail5 0 lvlshift
xshift_b select_buffer hold out_b outb_b rail18 rail5 0 lvlshift
cout_a out_a 0 30f
coutb_a outb_a 0 30f
cout_b out_b 0 30f
coutb_b outb_b 0 30f
cwire_hold hold 0 10f
cready ready18 0 5f

* loop current probe: one mirror unit on the detector's pbias, fed from the rail ahead of the current
* sense and drained at 0.6 of the rail, as the detector's own branches are; its current is the bias
* loop's current times a fixed ratio, which a drawn detector does not let a device probe reach
xloop loop_bias xdut.pbias rail5 rail5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
eloop loop_bias 0 rail5 0 0.6

.control
set num_threads=1

* the probe unit carries nothing unless the bias loop itself runs
save vdd5 vdd18 hold ready18 out_a outb_a out_b outb_b vsense5#branch vsense18#branch @m.xloop.msky130_fd_pr__pfet_g5v0d10v5[id]
* gear, because trapezoidal ringing after the assert edge reads as a microampere in the rail current
option method=gear
tran 20n 1000u 0 0.2u
let loop = abs(@m.xloop.msky130_fd_pr__pfet_g5v0d10v5[id])

* every figure comes from averages over fixed windows and from extremes of masked vectors, never
* from a crossing search, so a detector that misbehaves still prints; sentinels fail their rows

* quiescent current from the transient, rails settled (vdd18 absent after the 100 us ramp)
meas tran i5_present avg i(vsense5) from=320u to=360u
meas tran i5_absent avg i(vsense5) from=760u to=780u
meas tran i18_off avg i(vsense18) from=820u to=840u
meas tran loop_fast_end avg loop from=60u to=80u
meas tran loop_slow_end avg loop from=760u to=780u
meas tran hold_rise_end find v(hold) at=359u
meas tran vdd5_rise_end find v(vdd5) at=359u
meas tran ready_end find v(ready18) at=999u
meas tran vdd18_ready_end find v(vdd18) at=999u
let high_hold = v(hold) gt 0.5*v(vdd5)
let low_ready = v(ready18) lt 0.5*v(vdd18)

* release: vdd18 at the last instant of the rising ramp with hold still high, 9.9 if hold never fell
let rise_window = (time gt 80u) * (time lt 360u)
let release_v = vecmax(rise_window*high_hold*v(vdd18))
if hold_rise_end gt 0.5*vdd5_rise_end
  let release_v = 9.9
end

* assert: vdd18 at the first instant of the falling ramp with hold high again, -9.9 if it never rose
let fall_window = (time gt 360u) * (time lt 600u)
let assert_v = vecmax(fall_window*high_hold*v(vdd18))
let asserted = vecmax(fall_window*high_hold)
if asserted lt 0.5
  let assert_v = -9.9
end

* hysteresis, -999 mV if either edge is missing
let hysteresis_mv = (release_v - assert_v)*1000
if release_v gt 9 or asserted lt 0.5
  let hysteresis_mv = -999
end

* ready: vdd5 at the last instant of its ramp with ready18 still low, 9.9 if ready18 never rose
let ready_window = (time gt 840u) * (time lt 1000u)
let ready_v5 = vecmax(ready_window*low_ready*v(vdd5))
if ready_end lt 0.5*vdd18_ready_end
  let ready_v5 = 9.9
end

* loop: vdd5 at the first instant of each ramp with the loop current at half its settled value;
* 99 if it never gets there, or if the settled current is below 2 nA, which is leakage, not the loop
let fast_window = (time gt 1u) * (time lt 80u)
let fast_on = fast_window * (loop ge 0.5*loop_fast_end)
let loop_fast = vecmin(fast_on*v(vdd5) + 99*(1 - fast_on))
if loop_fast_end lt 2n
  let loop_fast = 99
end
let slow_window = (time gt 620u) * (time lt 780u)
let slow_on = slow_window * (loop ge 0.5*loop_slow_end)
let loop_slow = vecmin(slow_on*v(vdd5) + 99*(1 - slow_on))
if loop_slow_end lt 2n
  let loop_slow = 99
end

* parked: hold within 10% of vdd5, both shifters with out low and outb high
* the figure is vdd5 at the last instant of the window that was not parked, so a later dropout shows
let loose_hold = v(hold) lt 0.9*v(vdd5)
let loose_out = (v(out_a) gt 0.1*v(vdd5)) + (v(out_b) gt 0.1*v(vdd5))
let loose_outb = (v(outb_a) lt 0.9*v(vdd5)) + (v(outb_b) lt 0.9*v(vdd5))
let loose = (loose_hold + loose_out + loose_outb) gt 0
let park_fast_window = (time gt 1u) * (time lt 80u)
let park_slow_window = (time gt 620u) * (time lt 780u)

* crowbar: vdd5 current of the detector around the release and assert edges of hold, above the larger
* of its settled levels 30 to 20 us before and 20 to 30 us after the edge, over 20 us either side;
* a missing edge gives 999 for every figure of that edge
let i5 = i(vsense5)
let index = vector(length(time))
let edge_start = vector(2)
let edge_start[0] = 80u
let edge_start[1] = 360u
let k = 0
while k < 2
  let window = (time gt edge_start[k]) * (time lt edge_start[k] + 240u)
  if k eq 0
    let crossed = window * (v(hold) lt 0.5*v(vdd5))
  else
    let crossed = window * (v(hold) gt 0.5*v(vdd5))
  end
  let crowbar_peak_ua = 999
  let crowbar_pc = 999
  let crowbar_us = 999
  if vecmax(crossed) gt 0.5
    let edge = vecmin(crossed*time + (1 - crossed)*1)
    let before = (time gt edge - 30u) * (time lt edge - 20u)
    let after = (time gt edge + 20u) * (time lt edge + 30u)
    let settled = max(mean(i5[vecmin(index + length(time)*not(before)), vecmax(index*before)]), mean(i5[vecmin(index + length(time)*not(after)), vecmax(index*after)]))
    let around = (time gt edge - 20u) * (time lt edge + 20u)
    let excess = around * (i5 - settled) * (i5 gt settled)
    let crowbar_peak_ua = vecmax(excess)*1e6
    let first = vecmin(index + length(time)*not(around))
    let last = vecmax(index*around)
    let steps = time[first + 1, last] - time[first, last - 1]
    let areas = steps*(excess[first + 1, last] + excess[first, last - 1])/2
    let crowbar_pc = mean(areas)*length(areas)*1e12
    let busy = around * (excess gt 1u)
    let crowbar_us = (vecmax(busy*time) - vecmin(busy*time + (1 - busy)*1))*1e6*(vecmax(busy) gt 0.5)
  end
  print crowbar_peak_ua crowbar_pc crowbar_us
  let k = k + 1
end

print release_v assert_v hysteresis_mv ready_v5
let supply_na = i5_absent*1e9
print supply_na
let supply_na = i5_present*1e9
print supply_na
let park_v = vecmax(loose*park_fast_window*v(vdd5))
print park_v
let park_v = vecmax(loose*park_slow_window*v(vdd5))
print park_v
let loop_v5 = loop_fast
print loop_v5
let loop_v5 = loop_slow
print loop_v5
let vdd18_na = i18_off*1e9
print vdd18_na
.endc
.end
