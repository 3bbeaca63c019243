# Gate driver timing in the macro

## Seen

With the drawn level shifters and gate driver extracted in the macro (hold detector still its schematic), `signoff sim signoff/coupledpulser.toml handover --corner ss_cold,ff_cold` and the same at ff_hot gave outb_under_mv up to 402 mV at ff_cold and 356 mV at ff_hot in both-side moves, every sample of those corners past the 300 mV row, with side_skew up to 0.147 ns and rail_charge_3to5 up to 82.16 pC against 82.5 pC. With the driver's schematic in its place the same runs gave 51 mV, 0.02 to 0.05 ns and 80.07 pC at ff_cold without mismatch.

## Cause

Gate waveforms at ff_cold without mismatch showed P4 making 0.11 ns before N1 in 5-to-3 (0.02 ns with the schematic driver), so outa fell from 5 to 4 V while outb was still open and dragged it to -0.37 V. The dead time had grown to about 1.3 ns, and during it the open pair drifted by about 0.4 V on the channel charge of the breaking switches. The feedback inverters (l 1 um) were sized for a wiring-free schematic, and the drawn tracks on fb_* and go_b now set most of the confirmation delay. The driver's 504 fF of wiring, charged from vdd5, added about 2 pC to the 3-to-5 charge.

## Fix

The eight feedback inverters are 0.5 um long and twice as wide (2 and 1 um), and go_b's PMOS is 3 um wide, since it drives as much drawn track as go_a's pass gate. At ff_hot with 10 samples the handover bench then gave outb_under_mv 95 to 143 mV, side_skew at most 0.083 ns, dead time at least 0.70 ns and rail_charge_3to5 at most 81.66 pC. The figures at every corner are those of the CI run named in the README.
