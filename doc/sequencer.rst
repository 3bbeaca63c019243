Sequencer
=========

The sequencer (module ``coupledpulser_seq`` in rtl/coupledpulser_seq.sv) turns the symbol stream into the two
side commands of the analog macro. It runs on vdd18 from the 80 MHz symbol clock, and its outputs are registered,
so sel_a and sel_b change only on a rising clock edge or when a reset is asserted.

Ports
-----

============  =========  ==============================================================
Port          Direction  Function
============  =========  ==============================================================
clk           input      symbol clock, rising edge, 80 MHz; may stop while pd is high
pd            input      power-down, asynchronous reset while high
ready18       input      from the analog macro, asynchronous reset while low
sym[1:0]      input      two's complement symbol, sampled on the rising edge
sel_a         output     high connects outa to vdd5, low to v4
sel_b         output     high connects outb to v1, low to vss
sym_err       output     set by the reserved code, cleared by reset
============  =========  ==============================================================

Symbol map
----------

========  ======  =====  =====  =======  ===================
sym[1:0]  Symbol  sel_a  sel_b  sym_err  Element
========  ======  =====  =====  =======  ===================
01        +1      1      0      kept     5 V
00        0       0      0      kept     4 V (park)
11        -1      0      1      kept     3 V
10        none    0      0      set      4 V (park)
========  ======  =====  =====  =======  ===================

The reserved code is taken as 0, so the stage parks, and it sets sym_err. sym_err then stays high through any
number of valid symbols until the next reset. The combination sel_a = sel_b = 1 is never produced.

Registers
---------

Every register is cleared asynchronously by the reset and clocked by clk. None has an initial value.

================  ===========  ==================================================
Register          Reset value  Function
================  ===========  ==================================================
release_sync[0]   0            first synchroniser stage of the reset release
release_sync[1]   0            second stage, enables the symbol registers
sel_a, sel_b      0            side commands
sym_err           0            reserved-code flag
================  ===========  ==================================================

Reset
-----

The reset is asserted while pd is high or ready18 is low. It acts at once, without a clock, so sel_a, sel_b and
sym_err fall even while the clock is stopped. A drop of ready18 is a reset like pd, so it also clears sym_err.

The release passes two synchroniser flip-flops. The first two rising edges after the release fill the
synchroniser, and the third takes the first symbol, so the outputs stay parked for 25 to 37.5 ns after the release
at 80 MHz. Because the synchroniser's second stage samples a register that was still in reset, a release close to
a clock edge can delay the first symbol by one cycle but cannot make it early.

Without any reset after power-up, sym_err would stay unknown in simulation, because it is only ever set. The macro
holds ready18 low until both rails are good, so the sequencer always starts in reset.

Testbench
---------

tb/seq/seq_bench.sv drives the sequencer in Icarus and compares sel_a, sel_b and sym_err with a reference model
(tb/seq/seq_model.sv) twice in every 12.5 ns cycle, 1 ns after the rising edge and 0.5 ns before the next one, and
0.2 ns after every move of pd or ready18. The model is written from the symbol map and reset rules above. It
counts clock edges since the release and decodes each symbol from a table, and it is driven by the testbench's own
events, not by the sequencer's signals.

Symbols are drawn from a fixed seed (``+seed=N``, 1 by default): the reserved code once in 256, the other three
evenly. pd pulses of 1 to 40 cycles come about once in 300 cycles, half of them with the clock held low for the
whole pulse and restarted 0 to 3 cycles after the release, as in the product's testbenches. ready18 drops of 1 to 12
cycles come about once in 500 cycles with the clock running. Both move at random points between the falling edge
and the next rising edge. The run stops without a result if it exercised no reserved code, no pd pulse of either
kind or no ready18 drop.

The counts below are from ``signoff sim signoff/coupledpulser.toml seq_bench --corner tt``, which took 1.3 s.

=============================  =========
Figure                         seed 1
=============================  =========
cycles                         40000
clock_edges                    38870
symbols_plus                   12308
symbols_zero                   12098
symbols_minus                  12156
symbols_reserved               123
pd_pulses                      114
pd_pulses_clock_stopped        53
ready18_drops                  79
checks                         80386
failures                       0
=============================  =========

Symbols are counted only when the sequencer takes them, that is outside reset and after the synchroniser.

tests/faults/seq_reserved_code.patch makes the reserved code drive both sides high. Applied to a scratch copy of
the project, the same testbench gave failures = 244 against 123 reserved symbols taken, and the clean copy gave 0.

Reset test
----------

tb/seq/seq_reset.sv holds two sequencers, one reset through pd and one through ready18, and starts with every
register unknown. Before the first clock edge it requires that all six outputs are unknown, since otherwise the
test would show nothing. It then asserts each reset in turn (pd with its clock stopped, ready18 with its clock
running), keeps it for four cycles, and releases it into 200 cycles of random symbols, the reserved code
included. It counts every output bit that is X or Z at 0.2 ns after the assertion and once in every cycle, just
before the rising edge.

The result from ``signoff sim signoff/coupledpulser.toml seq_reset --corner tt`` (0.6 s) is unknown_outputs = 0
over 410 checks, with unknown_at_start = 6.

Physical design
---------------

flow/run.sh takes the sequencer alone through the stock OpenROAD-flow-scripts flow on sky130hd, with the project's
own flow/config.mk and flow/coupledpulser_seq.sdc, and writes everything into the run's own folder (build/flow by
hand). After routing it opens one OpenSTA session for each corner on the routed database and the OpenRCX
extraction, with the SDC read again, and prints the figures. Any failed step ends the script with a non-zero exit.

=========================  =================================================================
Setting                    Value
=========================  =================================================================
synthesis                  Yosys with read_slang, on the tt_025C_1v80 library
flow corners               slow: ss_100C_1v60, fast: ff_n40C_1v95 (CORNERS = slow fast)
clock                      12.5 ns, uncertainty 0.2 ns setup and 0.05 ns hold
derate                     0.95 early, 1.05 late, cells and nets
sym input delay            4.0 ns max, 0.5 ns min
output delay               4.0 ns max, 0 ns min, 10 fF load
pd, ready18                6.25 ns max delay to the reset pins, no hold check
drivers                    sky130_fd_sc_hd__buf_2 on every input
margins                    setup 0.2 ns, hold 0.1 ns; repair after the tree with the SDC re-read
clock tree buffers         sky130_fd_sc_hd__clkbuf_2 only
die                        50 x 50 um, core 40 x 40 um
=========================  =================================================================

The sym input delay assumes a register of the same clock in the digital front end, and the output delay leaves
4 ns for the wire to the level shifters. One extraction with the platform's nominal OpenRCX rules serves both
corners, so the wire delays are not cornered.

Results
~~~~~~~

The figures below are from ``signoff sim signoff/coupledpulser.toml seq_flow --corner tt``, which ran flow/run.sh
in 65 s of wall time (62 s of it the flow, on two threads). An earlier run with the same settings gave the same
figures in 57 s.

==========================  =======  ==========  ==========================================
Figure                      Value    Unit        Where
==========================  =======  ==========  ==========================================
setup_slack_ns              5.599    ns          slow, ready18 to sel_b's reset pin
setup_slack_fast_ns         5.979    ns          fast
hold_slack_ns               0.157    ns          fast, release_sync[0] to release_sync[1]
hold_slack_slow_ns          0.627    ns          slow
route_violations            0                    detailed router's report
electrical_violations       0                    slew, capacitance and fanout, both corners
seq_power_uw                40.2     uW          tt_025C_1v80
seq_power_slow_uw           31.9     uW          ss_100C_1v60
cells                       26                   without fill and taps
cell_area_um2               270.3    um2         without fill and taps
==========================  =======  ==========  ==========================================

The 26 cells are five flip-flops, ten logic gates, seven port buffers and four clock buffers. Power is from
OpenSTA's report_power with the clock at 80 MHz, an activity of 0.25 per cycle on sym (a new level every four
cycles, as in the standard burst's holds) and pd and ready18 static. The clock tree and the five registers take
most of it, and it does not count against the macro's power row, which reports the sequencer apart.
