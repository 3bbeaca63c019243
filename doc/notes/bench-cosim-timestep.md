# Sequencer benches stopped at a clock edge

The wake bench at tt stopped at 961 ns with "Timestep too small" on the dac_bridge that carries the sequencer's sel_a
into the sky130_fd_sc_hd__buf_2 driver. Nothing switched at that moment; it was a falling clock edge. The same
sequencer, clock and bridge without the analog macro ran for 2 us without trouble.

Cause: not found. The failure needs both the d_cosim events and a circuit whose step size is set by the analog
part, and disappears when the transient step is bounded.

Fix: the benches that run the sequencer (burst, wake, ramps) give the transient a maximum step (100 ps, and 200 ps in
the 13.5 us ramps run). The wake bench then runs to the end at tt.
