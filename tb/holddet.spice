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

.control
set num_threads=1
let half5 = rail5/2
let half18 = rail18/2

save vdd5 vdd18 hold ready18 out_a outb_a out_b outb_b vsense5#branch vsense18#branch
tran 20n 1000u 0 0.2u

* quiescent current from the transient, rails settled
meas tran i5_absent avg i(vsense5) from=40u to=80u
meas tran i5_present avg i(vsense5) from=320u to=360u
meas tran i18_off avg i(vsense18) from=820u to=840u

* thresholds on the slow vdd18 ramps and the vdd5 ramp under vdd18
meas tran t_release when v(hold)=$&half5 fall=1 td=80u
meas tran t_assert when v(hold)=$&half5 rise=1 td=360u
meas tran t_ready when v(ready18)=$&half18 rise=1 td=840u
meas tran release_v find v(vdd18) at=t_release
meas tran assert_v find v(vdd18) at=t_assert
meas tran ready_v5 find v(vdd5) at=t_ready

* parked: hold within 10% of vdd5, both shifters with out low and outb high
* the figure is vdd5 at the last instant of the window that was not parked, so a later dropout shows
let loose_hold = v(hold) lt 0.9*v(vdd5)
let loose_out = (v(out_a) gt 0.1*v(vdd5)) + (v(out_b) gt 0.1*v(vdd5))
let loose_outb = (v(outb_a) lt 0.9*v(vdd5)) + (v(outb_b) lt 0.9*v(vdd5))
let loose = (loose_hold + loose_out + loose_outb) gt 0
let fast_window = (time gt 1u) * (time lt 80u)
let slow_window = (time gt 620u) * (time lt 780u)

let supply_na = i5_absent*1e9
print supply_na
let supply_na = i5_present*1e9
print supply_na
let park_v = vecmax(loose*fast_window*v(vdd5))
print park_v
let park_v = vecmax(loose*slow_window*v(vdd5))
print park_v
let vdd18_na = i18_off*1e9
print vdd18_na
.endc
.end
