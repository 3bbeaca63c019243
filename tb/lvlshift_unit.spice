lvlshift unit testbench
.csparam vdd5_rail={vdd}
.csparam vdd18_rail={vdd18}

* rails
* vdd5 starts at 0 V with vdd18 up, for the back-power check, and comes up at 50 ns
vsupply5 supply5 0 pwl(0 0 50n 0 60n {vdd})
rsupply5 supply5 vdd5 2
vsense5 vdd5 vdd5_pin 0
vsupply18 supply18 0 pwl(0 {vdd18} 220n {vdd18} 230n 0 270n 0 280n {vdd18} 10u {vdd18} 10.1u 0)
rsupply18 supply18 vdd18 2
vsense18 vdd18 vdd18_pin 0

* input through a logic buffer
vstim stim 0 pwl(0 {vdd18} 45n {vdd18} 45.2n 0 80n 0 80.2n {vdd18} 100n {vdd18} 100.2n 0 120n 0 120.2n {vdd18}
+ 140n {vdd18} 140.2n 0 160n 0 160.2n {vdd18} 180n {vdd18} 180.2n 0 190n 0 190.2n {vdd18} 200n {vdd18} 200.2n 0
+ 210n 0 210.2n {vdd18} 240n {vdd18} 240.2n 0 250n 0 250.2n {vdd18} 320n {vdd18} 320.2n 0 2u 0 2.0002u {vdd18})
xbuffer stim 0 0 vdd18 vdd18 in_buffer sky130_fd_sc_hd__buf_2
vsensein in_buffer in 0

* clamp from the 5 V domain
vclamp clamp_source 0 pwl(0 0 170n 0 170.5n {vdd} 300n {vdd} 300.5n 0 4u 0 4.0005u {vdd})
rclamp clamp_source clamp 1k

xdut in clamp out outb vdd18_pin vdd5_pin 0 lvlshift

* gate driver inputs
cout out 0 30f
coutb outb 0 30f

.control
let half5 = vdd5_rail/2
let half18 = vdd18_rail/2
let low5 = 0.1*vdd5_rail
let high5 = 0.9*vdd5_rail

* fine step: supply order, edges, clamp and release
save in out outb clamp vsense5#branch vsense18#branch vsensein#branch
tran 20p 350n

meas tran i18_off avg i(vsense18) from=10n to=40n
meas tran i5_off avg i(vsense5) from=10n to=40n
meas tran q_in integ i(vsensein) from=79n to=90n

meas tran t_out_rise trig v(in) val=$&half18 rise=1 td=115n targ v(out) val=$&half5 rise=1 td=115n
meas tran t_outb_fall trig v(in) val=$&half18 rise=1 td=115n targ v(outb) val=$&half5 fall=1 td=115n
meas tran t_out_fall trig v(in) val=$&half18 fall=1 td=135n targ v(out) val=$&half5 fall=1 td=135n
meas tran t_outb_rise trig v(in) val=$&half18 fall=1 td=135n targ v(outb) val=$&half5 rise=1 td=135n
meas tran t_edge_out_rise trig v(out) val=$&low5 rise=1 td=115n targ v(out) val=$&high5 rise=1 td=115n
meas tran t_edge_out_fall trig v(out) val=$&high5 fall=1 td=135n targ v(out) val=$&low5 fall=1 td=135n
meas tran t_edge_outb_rise trig v(outb) val=$&low5 rise=1 td=135n targ v(outb) val=$&high5 rise=1 td=135n
meas tran t_edge_outb_fall trig v(outb) val=$&high5 fall=1 td=115n targ v(outb) val=$&low5 fall=1 td=115n

meas tran t_clamp trig v(clamp) val=$&half5 rise=1 td=165n targ v(out) val=$&half5 fall=1 td=165n
meas tran out_max max v(out) from=175n to=300n
meas tran outb_min min v(outb) from=175n to=300n
meas tran t_release trig v(clamp) val=$&half5 fall=1 td=295n targ v(out) val=$&half5 rise=1 td=295n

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
save vsense5#branch vsense18#branch
tran 1n 12u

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
.endc
.end
