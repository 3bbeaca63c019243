# Level shifter latch wiring

## Seen

The first drawing of the level shifter placed the break devices beside the dummies of the input pair, the park device and the clamp inverter on the q side only, and the output inverters after them. The clampb track ran beside the q track alone. Extracted at tt (`signoff sim signoff/lvlshift.toml lvlshift_unit --corner tt`), q carried 11.3 fF of wiring and qb 9.6 fF, and the lvlshift_unit testbench gave skew_ns 0.127 with delay_out_fall_ns 2.29 and delay_outb_fall_ns 2.42. The schematic at the same corner (`--schematic`, 10 mismatch samples) gave skew_ns 0.006 to 0.025 and fall delays of 1.20 to 1.23 ns.

## Cause

Both fall paths end with a latch node pulled up by its 0.42/1.5 um cross-coupled PMOS, so the delay follows the wiring on that node. The q side had the longer track, more risers and 2.6 fF of coupling to clampb, against 1.3 fF on the qb side.

## Fix

The output inverters of both sides now start at the same distance from the axis, the break devices stand at the row ends with their tails under the inverter nmos, and the clampb track runs between the qb and q tracks. After this change q carried 8.9 fF and qb 9.4 fF, and skew_ns fell to 0.054 at tt. The rest of that skew came from the input stage (Level shifter input coupling).

The fall delays stay near twice those of the schematic (2.18 and 2.21 ns at tt, 2.61 and 2.65 ns at ss_cold_high_rail, nominal runs of the final drawing), because each latch node still carries about 9 fF of wire. In extractions of trial drawings, tracks moved clear of the guard rings raised it by 0.3 to 0.6 fF, and tracks narrowed to 0.34 um lowered it by 0.15 fF but broke the via 2 enclosure rules.
