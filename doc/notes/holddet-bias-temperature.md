# Hold detector bias against temperature

## Seen

The first bias loop gated its triode degeneration from a stack of two diodes in weak inversion. In a scratch testbench run directly in ngspice (vdd18 ramped at 10 mV/us, one unit against 16 sense devices), the loop current fell by 30% from ss_cold to ss_hot and by 36% from ff_cold to ff_hot. The release threshold spread over 176 mV, from 1.216 V at ff_hot to 1.392 V at ss_cold.

## Cause

The sense stack runs near the point where its gate voltage at a fixed current does not move with temperature. Two weak-inversion diode drops fall by about 4 mV/K, so the degeneration conductance, and with it the current fed to the sense stack, fell with temperature and pulled the threshold down at 70 C.

## Fix

The degeneration gate is now the nbias diode in strong inversion. The loop then settles at a current that scales with mu Cox Vt^2 of the same device type, so the sense stack works at a fixed inversion level. In the same testbench the spread fell to 107 mV (1.255 V at ff_cold to 1.362 V at ss_cold), and the current of the three bias branches stayed within 32 to 36 nA at all five corners.
