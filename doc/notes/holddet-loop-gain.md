# Hold detector loop gain

## Seen

The first ratio-based core returned the nbias diode to vss. In a scratch testbench run directly in ngspice with the loop broken at the pbias diode, the open-loop gain at the operating point (11 nA at tt) was 0.75, rising towards 1 at lower currents. Ten mismatch samples at tt spread the release threshold over 58 mV (1.327 to 1.385 V, DC sweep of vdd18), and after a 1 us vdd5 ramp the loop current took about 80 us to come within 5% of its final value.

## Cause

With the nbias diode and the degeneration both referred to vss, the degeneration conductance follows the square root of the loop current, and in moderate inversion nearly the current itself. Offsets are multiplied by 1/(1 - gain), which was 4, and the loop settles at the same slow rate.

## Fix

The nbias diode now returns through the degeneration, which adds the pair voltage to the degeneration's gate drive. The open-loop gain at the operating point fell to 0.40, and at low currents the loop returns three times the current it is given, so a small start-up current grows. In the same testbench the mismatch spread at tt fell to 16 mV (1.295 to 1.311 V), and the loop current is back within 2% 4 to 6 us after a 1 V step of vdd5 at tt (Hold detector bias loop stability).
