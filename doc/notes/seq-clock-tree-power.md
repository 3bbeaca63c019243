# Sequencer clock tree power

## Seen

The first routed run of `bash flow/run.sh` (by hand, into build/flow) gave seq_power_uw = 54.97 at the typical
corner (tt_025C_1v80, 80 MHz). The clock group took 29.3 uW of it (53%), more than the five registers (19.7 uW).

## Cause

The clock tree builder drove five sinks through four clkbuf_8 cells (45 um2), so most of the clock
power went into the buffers' own input and internal capacitance.

## Fix

flow/config.mk limits the tree to sky130_fd_sc_hd__clkbuf_2 (CTS_BUF_LIST). The next run gave 40.23 uW at the
typical corner with 14.6 uW in the clock group, and the slack stayed where it was (setup 5.599 ns, hold 0.157 ns).
The five registers clocked at 80 MHz set most of what remains.
