* bench fixtures shared by the coupledpulser decks

* CMUT element: 30 pF with a 5 MHz motional branch
.subckt cmut plus minus
cpar plus minus 30p
cmot plus m1 3p
lmot m1 m2 338u
rmot m2 minus 31.8k
.ends

* rails: each through series resistance with decoupling; v4 and v1 follow 0.8 and 0.2 of the 5 V source
.subckt supplies src5 src18 r5 r4 r1 r18 rlogic vss
rs5 src5 r5 0.5
cd5 r5 vss 1n
e4 s4 vss src5 vss 0.8
rs4 s4 r4 0.5
cd4 r4 vss 1n
e1 s1 vss src5 vss 0.2
rs1 s1 r1 0.5
cd1 r1 vss 1n
rs18 src18 r18 1
cd18 r18 vss 1n
* logic supply of the command drivers, kept apart so that their current is not the macro's
rslogic src18 rlogic 1
cdlogic rlogic vss 1n
.ends

* sequencer RTL under Icarus; its outputs leave through sky130_fd_sc_hd__buf_2 on the logic supply
.subckt sequencer clk pd sym1 sym0 ready18 sel_a sel_b sym_err rlogic vss
abridge_in [clk pd ready18 sym1 sym0] [d_clk d_pd d_ready d_sym1 d_sym0] seq_in
aseq [d_clk d_pd d_ready d_sym1 d_sym0] [d_sel_a d_sel_b d_err] seq_rtl
abridge_out [d_sel_a d_sel_b d_err] [q_sel_a q_sel_b sym_err] seq_out
xbuf_a q_sel_a vss vss rlogic rlogic sel_a sky130_fd_sc_hd__buf_2
xbuf_b q_sel_b vss vss rlogic rlogic sel_b sky130_fd_sc_hd__buf_2
.model seq_in adc_bridge in_low={0.5*vdd18} in_high={0.5*vdd18} rise_delay=1p fall_delay=1p
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/coupledpulser_seq.vvp"] delay=300p
.model seq_out dac_bridge out_low=0 out_high={vdd18} t_rise=100p t_fall=100p
.ends
