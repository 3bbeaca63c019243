# Level shifter margin at low vdd18

## Seen

The first sizing had the cross-coupled PMOS at 0.42/1 um and the clamp series devices at 4/0.8 um under the input devices. At ss_cold with vdd5 5.5 V (the crossing with the strongest PMOS against the weakest input drive), the lvlshift_unit testbench, run directly in ngspice, gave delay_out_rise_ns 0.94 at vdd18 1.62 V, 2.2 at 1.4 V and 16.7 at 1.25 V. At 1.1 V the output did not switch. The limit was met at 1.62 V, but with little margin below it.

## Cause

The 5 V input devices see only vdd18 on their gates, 0.73 V above their 0.89 V threshold at ss_cold and 1.62 V. The series clamp device raised their source by up to 75 mV while switching, and the pull-up they fight was stronger than needed.

## Fix

The cross-coupled PMOS is now 0.42/1.5 um and the series devices 8/0.6 um, which hold the source rise to 30 mV. At the same crossing the delay is 0.81 ns at 1.62 V, 1.45 ns at 1.4 V and 2.64 ns at 1.3 V (final netlist, with the 1.8 V PMOS at l 0.25). The longer PMOS costs about 0.25 ns on the slow edge (delay_outb_fall_ns 1.73 at ss_hot, against the 5 ns budget).
