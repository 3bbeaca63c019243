# Hold detector bias loop stability

The bias loop of the hold detector was stepped on its supply in tb/holddet_step.spice. The deck starts vdd5 at the corner's rail with vdd18 up, takes it to 4.5 V at 100 us, steps it to 5.5 V in 10 ns at 250 us and back to 4.5 V in 10 ns at 550 us, and ends at 850 us. The rails come through 10 ohm and 1 nF, and the loads are those of the holddet testbench. The loop current is the drain current of the top unit of the nbias branch, and each deviation is taken against the mean of the last 20 us before the next step.

The run was made on a copy of the configuration with one bench added:

```
[[bench]]
name = "holddet_step"
deck = "tb/holddet_step.spice"
```

```
signoff sim build/holddet/step.toml holddet_step --corner tt,ss_cold,ff_hot -j 2 --out build/holddet/step2
```

## Result

| Corner | Loop current | Step | Peak | Beyond 10% | Within 2% after | Later excursion | Last 100 us |
|---|---|---|---|---|---|---|---|
| tt | 9.61 nA | up | +41% | 1.0 us | 5.7 us | none | below 0.001% |
| tt | 9.61 nA | down | -56% | 0.6 us | 4.1 us | none | below 0.001% |
| ss_cold | 8.35 nA | up | +46% | 1.6 us | 6.7 us | none | below 0.001% |
| ss_cold | 8.34 nA | down | -64% | 0.7 us | 4.6 us | none | below 0.001% |
| ff_hot | 11.42 nA | up | +30% | 0.3 us | 18.9 us | -3.1% | below 0.001% |
| ff_hot | 10.85 nA | down | -44% | 0.4 us | 17.8 us | +3.1% | below 0.001% |

The peak is a spike of about 0.1 us while pbias catches up with the edge through the gate capacitance of the mirror. At tt and ss_cold the current then returns without crossing its final value. At ff_hot it crosses once by 3% and comes back over about 15 us, with no second crossing. Throughout the run hold stayed below 1.4 mV and ready18 stayed at vdd18, so neither 1 V step moves the detector's outputs. At ff_hot the settled loop current is 5% lower at 4.5 V than at 5.5 V, the impact ionisation in the cascodes described in Hold detector and impact ionisation at the fast corners.

The loop is well damped at the three corners and shows no oscillation. The deck judges no row; its printed figures are loop_start_na, loop_high_na, loop_low_na, up_peak_pct, up_settle_us, up_tail_pct, down_peak_pct, down_settle_us, down_tail_pct, hold_max_v and ready_min_v.
