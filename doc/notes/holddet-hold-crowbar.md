# Hold detector crowbar at release

## Seen

The holddet testbench now prints the peak (crowbar_peak_ua), the charge (crowbar_pc) and the time over 1 uA (crowbar_us) of the detector's vdd5 current above its settled level, within 20 us of each release and assert edge of hold. `signoff sim signoff/coupledpulser.toml holddet -j 3` on the schematic, with 10 samples at the five corners, gave at the release edge up to 145 uA, 155 pC and 2.8 us (ff_hot), and 90 uA, 83 pC and 2.0 us at tt without mismatch. The assert edge drew up to 3.5 pC in under 0.1 us. hold itself switched in a few hundred nanoseconds, so the current lasted several times longer than the edge.

Before these figures could be read, the testbench had to run with gear integration: with the trapezoidal rule the rail current rang by about 1 uA at every time step after the assert edge and for hundreds of microseconds, which read as crowbar charge.

## Cause

release is pulled up by one mirror unit (about 10 nA) against xnrelease, whose gate follows sense as vdd18 creeps past the threshold. It crossed the middle of the rail in about a microsecond, and the hold inverter (1 um PMOS, 0.42 um NMOS, both 0.5 um long) conducted fully for that time.

## Fix

release now drives a first inverter whose pull-down is starved by one nbias unit (0.42/20), so it cannot draw more than that unit's current while release crosses. Its pull-up is left whole, so hold is still high from the first volt of a vdd5 ramp. A 0.42/4 inverter and the former hold inverter follow, and both see a fast edge. In the same sampled run the release and assert edges drew at most 144 uA for at most 0.27 us and 6.3 pC (ff_cold), and at tt without mismatch at most 5.8 uA and 1.4 pC. The other rows moved by at most 10 mV: release level at most 1.396 V (1.391 V before), ready level at most 3.958 V (3.955 V), park level at most 1.20 V (1.12 V).
