# Model energy without the hold detector's bias

## Seen

The first model had no static current at all. `signoff sim signoff/coupledpulser.toml model --corner tt` gave
energy_error_pct = 12.43 % against the limit of 10 %: 215.29 pJ for the model against 245.85 pJ for the transistors
over one 100 us period of the N sequence. The quiescent power before the first edge was 0.305 uW on the transistors
and zero on the model.

## Cause

The switching energy agreed to within 0.01 pJ. The whole difference was the awake quiescent power times 100 us.
Almost all of it is the hold detector's bias: the level shifters, gate driver and stage together drew 3.2 nW in the
chain fit run, and the hold detector alone 60.4 nA from vdd5. At 0.3 uW the quiescent power is 12% of the period's
energy, so a model without it cannot meet 10 %.

## Fix

The model now draws the hold detector's bias current from vdd5 and vdd18 (i_bias_vdd5, i_bias_vdd18), fitted from a
run of the hold detector alone at the same corner. Nothing else in the model draws static current, and no fit is
taken from the whole macro's rest current, so extra static current in the level shifters, gate driver or stage still
shows up in full as model error. The same run at tt then gave 0.14 %.
