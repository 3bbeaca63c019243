# Sequencer benches stopped at a clock edge

An early version of the wake bench, run at tt with behavioural stand-ins in place of the analog blocks (a scratch
copy, before the transistor blocks existed), stopped at 961 ns with "Timestep too small" on the dac_bridge that
carries the sequencer's sel_a into the sky130_fd_sc_hd__buf_2 driver. Nothing switched at that moment; it was a
falling clock edge. The same sequencer, clock and bridge without the macro ran for 2 us without trouble.

Cause: not found. The failure needed both the d_cosim events and an analog part that let the step grow large
between events, and it went away once the transient step was bounded.

Fix: the benches that run the sequencer (burst, wake, ramps) give the transient a bounded step (0.1 ns print step
in burst and wake, and a 200 ps maximum step in the 13.5 us ramps run). With the transistor blocks in place these
benches run to the end at every corner tried so far.
