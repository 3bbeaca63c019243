# Hold detector thresholds against mismatch

## Seen

`signoff sim signoff/coupledpulser.toml holddet --corner ss_hot,ff_hot -j 2` with ten mismatch samples at each corner gave release_v from 1.319 to 1.620 V at ss_hot and from 1.275 to 1.581 V at ff_hot. At ss_hot, sample 1 left hold only on the 1.62 V plateau. The 5 V current of the detector spread from 23 to 144 nA over the same samples.

## Cause

The release threshold was the gate voltage at which a nine-unit stack could sink three mirror units, so it followed the square root of the loop current. That current came from a loop whose gain was close to 1 (0.58 to 0.99, see Hold detector bias against vdd5), and the mirror sources were 2/8 um PMOS in moderate inversion with about 10% ratio error each. The loop multiplied every offset, and the threshold followed the loop.

## Fix

The threshold is now set by ratios. The sense stack, the nbias diode and the degeneration are the same 0.42/20 um unit, so the loop current and the mobility cancel and vdd18 releases at Vth plus a multiple of the ptat pair voltage (nVt ln 16) fixed by unit counts. Every mirror unit is four 0.42/20 um PMOS in series, which matches to about 1% at 10 nA. The nbias diode returns through the degeneration, which sets the loop gain to 0.4 (Hold detector loop gain). With `signoff sim signoff/coupledpulser.toml holddet --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 10 -j 2`, release_v spans about 30 mV within each corner and 1.29 to 1.39 V over all fifty samples.
