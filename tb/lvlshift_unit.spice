lvlshift unit testbench
.csparam vdd5_rail={vdd}
.csparam vdd18_rail={vdd18}

* rails
* vdd5 starts at 0 V with vdd18 up, for the back-power check, and comes up at 50 ns
vsupply5 supply5 0 pwl(0 0 50n 0 60n {vdd})
rsupply5 supply5 vdd5 2
vsense5 vdd5 vdd5_pin 0
vsupply18 supply18 0 pwl(0 {vdd18} 230n {vdd18} 240n 0 280n 0 290n {vdd18} 10u {vdd18} 10.1u 0)
rsupply18 supply18 vdd18 2
vsense18 vdd18 vdd18_pin 0

* input through a logic buffer
vstim stim 0 pwl(0 {vdd18} 45n {vdd18} 45.2n 0 80n 0 80.2n {vdd18} 100n {vdd18} 100.2n 0 120n 0 120.2n {vdd18}
+ 140n {vdd18} 140.2n 0 160n 0 160.2n {vdd18} 190n {vdd18} 190.2n 0 200n 0 200.2n {vdd18} 210n {vdd18} 210.2n 0
+ 220n 0 220.2n {vdd18} 250n {vdd18} 250.2n 0 260n 0 260.2n {vdd18} 330n {vdd18} 330.2n 0 2u 0 2.0002u {vdd18})
xbuffer stim 0 0 vdd18 vdd18 in_buffer sky130_fd_sc_hd__buf_2
vsensein in_buffer in 0

* clamp from the 5 V domain
vclamp clamp_source 0 pwl(0 0 180n 0 180.5n {vdd} 310n {vdd} 310.5n 0 4u 0 4.0005u {vdd})
rclamp clamp_source clamp 1k

xdut in clamp out outb vdd18_pin vdd5_pin 0 lvlshift

* gate driver inputs
cout out 0 30f
coutb outb 0 30f

.control
set num_threads=1
let half5 = vdd5_rail/2
let half18 = vdd18_rail/2
let low5 = 0.1*vdd5_rail
let high5 = 0.9*vdd5_rail

* rail error windows
* the fine run (plot 1) holds power-up, 20 ns after each edge, the clamp with vdd18 present and absent,
* and release. The coarse run (plot 2) holds the long states and the long clamp, vdd18 absent from 10.1 us.
* out_level is 1 where out is driven to vdd5 and 0 where it is driven to ground, and outb is the opposite
compose window_start values 79.5n 99.5n 119.5n 139.5n 159.5n 179.5n 200.5n 329.5n 349.5n 350n 2.02u 4.02u
compose window_end values 80n 100n 120n 140n 160n 180n 310n 330n 350n 2u 4u 12u
compose window_plot values 1 1 1 1 1 1 1 1 1 2 2 2
compose out_level values 0 1 0 1 0 1 0 1 0 0 1 0

* fine step: supply order, edges, clamp and release
save in out outb clamp vdd5_pin vsense5#branch vsense18#branch vsensein#branch
tran 20p 360n
set fine_plot = $curplot

meas tran i18_off avg i(vsense18) from=10n to=40n
meas tran i5_off avg i(vsense5) from=10n to=40n
meas tran q_in integ i(vsensein) from=79n to=90n

* a crossing that an edge never makes keeps its preset, which reads as 1 s
let t_out_rise = 1
let t_outb_fall = 1
let t_out_fall = 1
let t_outb_rise = 1
let t_edge_out_rise = 1
let t_edge_out_fall = 1
let t_edge_outb_rise = 1
let t_edge_outb_fall = 1
let t_clamp = 1
let t_release = 1
meas tran t_out_rise trig v(in) val=$&half18 rise=1 td=115n targ v(out) val=$&half5 rise=1 td=115n
meas tran t_outb_fall trig v(in) val=$&half18 rise=1 td=115n targ v(outb) val=$&half5 fall=1 td=115n
meas tran t_out_fall trig v(in) val=$&half18 fall=1 td=135n targ v(out) val=$&half5 fall=1 td=135n
meas tran t_outb_rise trig v(in) val=$&half18 fall=1 td=135n targ v(outb) val=$&half5 rise=1 td=135n
meas tran t_edge_out_rise trig v(out) val=$&low5 rise=1 td=115n targ v(out) val=$&high5 rise=1 td=115n
meas tran t_edge_out_fall trig v(out) val=$&high5 fall=1 td=135n targ v(out) val=$&low5 fall=1 td=135n
meas tran t_edge_outb_rise trig v(outb) val=$&low5 rise=1 td=135n targ v(outb) val=$&high5 rise=1 td=135n
meas tran t_edge_outb_fall trig v(outb) val=$&high5 fall=1 td=115n targ v(outb) val=$&low5 fall=1 td=115n

meas tran t_clamp trig v(clamp) val=$&half5 rise=1 td=175n targ v(out) val=$&half5 fall=1 td=175n
meas tran out_max max v(out) from=185n to=310n
meas tran outb_min min v(outb) from=185n to=310n
meas tran t_release trig v(clamp) val=$&half5 fall=1 td=305n targ v(out) val=$&half5 rise=1 td=305n

let delay_out_rise_ns = t_out_rise*1e9
let delay_out_fall_ns = t_out_fall*1e9
let delay_outb_rise_ns = t_outb_rise*1e9
let delay_outb_fall_ns = t_outb_fall*1e9
let skew_ns = max(abs(t_out_rise - t_outb_rise), abs(t_out_fall - t_outb_fall))*1e9
let edge_ns = max(max(t_edge_out_rise, t_edge_out_fall), max(t_edge_outb_rise, t_edge_outb_fall))*1e9
let input_cap_ff = q_in/vdd18_rail*1e15
let clamp_ns = t_clamp*1e9
let clamp_ok = (out_max lt low5) and (outb_min gt high5)
let release_ns = t_release*1e9
let vdd18_vdd5_off_na = i18_off*1e9
let vdd5_backfeed_na = abs(i5_off)*1e9
print delay_out_rise_ns delay_out_fall_ns delay_outb_rise_ns delay_outb_fall_ns skew_ns edge_ns input_cap_ff
print clamp_ns clamp_ok release_ns vdd18_vdd5_off_na vdd5_backfeed_na

* coarse step: leakage, long after each change
* gear, because trapezoidal ringing on a 1 ns step reads as tenths of a nanoampere
option method=gear
save out outb vdd5_pin vsense5#branch vsense18#branch
tran 1n 12u
set coarse_plot = $curplot

meas tran i_low avg i(vsense5) from=1.5u to=1.95u
meas tran i_high avg i(vsense5) from=3.5u to=3.95u
meas tran i18_low avg i(vsense18) from=1.5u to=1.95u
meas tran i18_high avg i(vsense18) from=3.5u to=3.95u
meas tran i_clamped avg i(vsense5) from=9u to=9.95u
meas tran i_clamped_off avg i(vsense5) from=11.5u to=12u

let vdd5_static_na = max(i_low, i_high)*1e9
let vdd18_static_na = max(i18_low, i18_high)*1e9
let vdd5_clamped_na = i_clamped*1e9
let vdd5_clamped_vdd18_off_na = i_clamped_off*1e9
print vdd5_static_na vdd18_static_na vdd5_clamped_na vdd5_clamped_vdd18_off_na

* rail error
* the windows are masks, not crossings, so a missed edge or a stuck latch reads as a large error instead
* of a failed measure, and an empty window counts as the whole rail
set rail_error = 0
set plot_number = 1
foreach plot $fine_plot $coarse_plot
  setplot $plot
  let k = 0
  while k < length(window_start)
    if window_plot[k] eq $plot_number
      let window = (time ge window_start[k]) and (time le window_end[k])
      let out_rail = out_level[k]*v(vdd5_pin)
      let outb_rail = (1 - out_level[k])*v(vdd5_pin)
      let error = max(vecmax(window*abs(v(out) - out_rail)), vecmax(window*abs(v(outb) - outb_rail)))
      if vecmax(window) lt 0.5
        let error = vdd5_rail
      end
      if error gt $rail_error
        set rail_error = "$&error"
      end
    end
    let k = k + 1
  end
  set plot_number = 2
end
let rail_error_pct = $rail_error/vdd5_rail*100
print rail_error_pct
.endc
.end
