holddet vdd5 step testbench
.include ../spice/lvlshift.spice

* rails
* vdd5 from the corner's rail to 4.5 V at 100 us, up to 5.5 V in 10 ns at 250 us and back in 10 ns
* at 550 us; vdd18 up throughout
vsupply5 supply5 0 pwl(0 {vdd} 100u {vdd} 100.01u 4.5 250u 4.5 250.01u 5.5 550u 5.5 550.01u 4.5)
rsupply5 supply5 rail5 10
csupply5 rail5 0 1n
vsupply18 supply18 0 {vdd18}
rsupply18 supply18 rail18 10
csupply18 rail18 0 1n

vsense5 rail5 vdd5 0

xdut rail18 hold ready18 vdd5 0 holddet

* loads as in the holddet testbench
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

* loop current probe, as in the holddet testbench
xloop loop_bias xdut.pbias rail5 rail5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
eloop loop_bias 0 rail5 0 0.6

.control
set num_threads=1
save vdd5 hold ready18 vsense5#branch @m.xloop.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 10n 850u 0 0.1u
let loop = abs(@m.xloop.msky130_fd_pr__pfet_g5v0d10v5[id])

* settled loop current before each step and at the end of each window
meas tran loop_start avg loop from=80u to=100u
meas tran loop_high avg loop from=530u to=550u
meas tran loop_low avg loop from=830u to=850u

* deviation from the settled value of each window: peak, time of the last excursion beyond 2%,
* and the largest excursion in the last 100 us, which an oscillation would keep large
let up_window = (time gt 250u) * (time lt 550u)
let down_window = (time gt 550u) * (time lt 850u)
let up_deviation = abs(loop/loop_high - 1)*100
let down_deviation = abs(loop/loop_low - 1)*100
let up_peak_pct = vecmax(up_window*up_deviation)
let down_peak_pct = vecmax(down_window*down_deviation)
let up_settle_us = vecmax(up_window*(up_deviation gt 2)*(time - 250u))*1e6
let down_settle_us = vecmax(down_window*(down_deviation gt 2)*(time - 550u))*1e6
let up_tail_pct = vecmax((time gt 450u)*up_window*up_deviation)
let down_tail_pct = vecmax((time gt 750u)*down_window*down_deviation)

* the detector must not move: hold stays low and ready18 high through every step
let hold_max_v = vecmax(v(hold))
let ready_min_v = vecmin(v(ready18))
let loop_start_na = loop_start*1e9
let loop_high_na = loop_high*1e9
let loop_low_na = loop_low*1e9
print loop_start_na loop_high_na loop_low_na
print up_peak_pct up_settle_us up_tail_pct
print down_peak_pct down_settle_us down_tail_pct
print hold_max_v ready_min_v

* one name for both steps, for the settling and ringing rows
let settle_us = up_settle_us
print settle_us
let settle_us = down_settle_us
print settle_us
let tail_pct = up_tail_pct
print tail_pct
let tail_pct = down_tail_pct
print tail_pct
.endc
.end
