# Reset test found known outputs before reset

## Seen

The first version of the reset test (`bash tb/seq/run.sh reset`, by hand) ran three clock cycles with known
inputs before asserting reset, to show that the outputs start unknown. It found only 1 of the 6 outputs of its two
sequencers unknown at that point, so it stopped without printing unknown_outputs.

## Cause

With pd low and ready18 high the reset is already released, so the synchroniser fills with ones in two clock edges
and sel_a and sel_b take the symbol on the third. sym_err is only ever set, by the reserved code, so it stays unknown
until a reset. A sequencer clocked from power-up without a reset would therefore hold sym_err unknown. In the product
this cannot happen, because ready18 stays low until both rails are good.

## Fix

The test now samples the outputs before the first clock edge, where all six are unknown, and requires that before it
asserts reset.
