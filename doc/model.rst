Verilog-A model
===============

model/coupledpulser.va describes the analog top (subcircuit coupledpulser) for OpenVAF, with the same ten ports in
the same order. It is built into build/model/coupledpulser.osdi by ``make osdi`` and loaded in ngspice with
``pre_osdi``. The model reproduces the energy that the rails deliver to the macro and its load, and the level that
each pair of commands sets. It is continuous-time throughout and uses no cross, timer, transition, idtmod or
absdelay, because OpenVAF compiles those and gets them wrong.

Equations
---------

Each sel input becomes a command through a logistic function L(z) = 1 / (1 + exp(-z)) at half of vdd18:

   cmd_a = L((V(sel_a) - V(vdd18) / 2) / sel_width)

and cmd_b likewise. Each sel pin carries c_in to vss.

Each switch gate is an internal node with its capacitance c_g to vss. It is charged from vdd5 through one driver
conductance and discharged to vss through another, each scaled by the command:

   I(vdd5, g) = cmd_up * c_g * ln 2 / lag_up * V(vdd5, g)

   I(g, vss) = (1 - cmd_up) * c_g * ln 2 / lag_down * V(g, vss) + c_g * dV(g)/dt

where cmd_up is the command that turns the gate high (1 - cmd_a for P5, cmd_a for P4, cmd_b for N1, 1 - cmd_b for
N0) and lag_up, lag_down are that gate's lags to its 50% point. A rising gate therefore takes c_g V(vdd5) of charge
from vdd5, and a falling one returns its charge to vss and draws nothing from vdd5. The gate node is the lagged
control node of its switch. A term c_g d(s V)/dt in place of the drivers would sum to zero over any closed sequence
and is not used.

Each switch is a conductance between an output and its rail:

   I = g_on * L((V_drive / V(vdd5) - overlap_guard) / switch_width) * (V(rail) - V(out))

with V_drive = V(vdd5) - V(gate) for P5 and P4, and V(gate) for N1 and N0. With overlap_guard at 0.7, a switch
conducts only once its gate has covered 70% of its swing. The off-going switch of a side has then already left its
on region, because both gates of a side move together, so the model breaks before it makes.

=======  ==========  ==========  ===============
Switch   Between     On with     Gate rises with
=======  ==========  ==========  ===============
P5       outa, vdd5  sel_a high  sel_a falling
P4       outa, v4    sel_a low   sel_a rising
N1       outb, v1    sel_b high  sel_b rising
N0       outb, vss   sel_b low   sel_b falling
=======  ==========  ==========  ===============

outa and outb carry c_out_a and c_out_b to vss. The hold detector's bias is drawn as i_bias_vdd5 from vdd5 and
i_bias_vdd18 from vdd18, each times tanh(V / 0.2 V) so that it fades out below a few hundred millivolts of its rail.
No other element of the model draws static current. ready18 is driven from vdd18 through g_ready towards

   L((V(vdd5) - ready_vdd5) / ready_width) * L((V(vdd18) - ready_vdd18) / ready_width) * V(vdd18)

and is discharged to vss through g_ready with the complement of the same factor.

Parameters
----------

The defaults are the values fitted at tt. The bench passes every fitted value on its model card.

==================================  ====  ==========================================================================  ======
Parameter                           Unit  Meaning                                                                     Fitted
==================================  ====  ==========================================================================  ======
g_on_p5, g_on_p4, g_on_n1, g_on_n0  S     on-conductance of each switch                                               yes
c_out_a, c_out_b                    F     output capacitance to vss                                                   yes
c_g_p5, c_g_p4, c_g_n1, c_g_n0      F     effective gate capacitance, driver chain included                           yes
lag_on_p5 to lag_off_n0             s     sel at half of vdd18 to the gate at half of vdd5, switch turning on or off  yes
i_bias_vdd5, i_bias_vdd18           A     hold detector bias on each rail                                             yes
overlap_guard                             share of the gate swing at which a switch conducts, 0.7                     no
switch_width                              width of the switch logistic, 0.03 of the swing                             no
sel_width                           V     width of the command logistic, 0.02                                         no
ready_vdd5, ready_vdd18             V     rail levels for ready18, 3.8 and 1.35                                       no
ready_width                         V     width of the ready18 logistics, 0.02                                        no
g_ready                             S     ready18 drive, 1 mS                                                         no
c_in                                F     sel input capacitance, 5 fF                                                 no
==================================  ====  ==========================================================================  ======

Fit and comparison
------------------

The model bench is a command bench of signoff/coupledpulser.toml (``python3 -m coupledpulser.model bench``). It runs
once at each corner in its own folder, with nothing carried between runs, and simulates the blocks through the
corner's header and netlist, so the stage is its extraction and the other blocks are schematics. Its decks are in
tb/model/. Every deck takes its rails through the supply fixture of the transistor benches and, where the blocks
have sel inputs, its commands through sky130_fd_sc_hd__buf_2 on the logic supply.

1. The stage alone, its last-stage inputs driven through 100 ohm, gives the output capacitances and the
   on-conductances. With every switch off, outa is swept from 0.8 to 1.0 of the 5 V rail and outb from 0 to 0.2 of
   it in 100 ns, and each capacitance is the charge delivered over the sweep divided by the swing. Each switch is
   then turned on with its output held 50 mV from its rail, and g_on is the current over that drop.
2. The level shifters, gate driver and stage, with their outputs unloaded, go through 4-5-4-3-4. The charge drawn
   from vdd5 from 10 ns before each sel edge to 60 ns after it is the charge of the gate that rises on that edge,
   once the static current is taken off. The static current of each state is measured over its last 40 ns (over
   200 ns before the first edge for the park state) and subtracted over the part of the window that lies in that
   state, so static current of these blocks never enters c_g, even where it flows in some states only. On the
   4-to-5 edge the charge of outa's own capacitance over its measured swing is also subtracted. c_g is the
   remaining charge divided by vdd5, and each lag is read from the same run.
3. The hold detector alone, loaded by the clamp inputs (10 fF) and an inverter on ready18, gives its mean current
   from vdd5 and vdd18 over the same window that sets the quiescent power of the sequence runs.
4. The N sequence 4-5-3-4-3-4 (transitions 3-4, 4-5, 3-5, 4-3, 5-4, 5-3 occurring 2, 1, 0, 1, 0, 1 times), each
   level held 400 ns, runs on the analog top with the CMUT load and on the fitted model with the same fixture and
   load. The energy of one 100 us period on each is the rail energy over the sequence, less the run's quiescent
   power before the first edge times the window, plus that quiescent power times 100 us. The sums are made by the
   same code as the energy measurement of the transitions bench.

The bench prints every fitted value, the quiescent powers, both energies and energy_error_pct =
abs(E_model - E_transistors) / E_transistors * 100, which the row model_energy holds to at most 10%. A failed
simulation or measurement exits non-zero. On the model, holds of 200, 400 and 800 ns gave 242.58, 245.50 and
245.81 pJ at tt, so 400 ns is settled within 0.13%.

Results
-------

The figures below come from
``signoff sim signoff/coupledpulser.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2``, run on 2026-12-22
on the extracted stage with the other blocks as schematics, without mismatch.

=======================  ======  =======  =======  =======  =======
Figure                   tt      ss_cold  ss_hot   ff_cold  ff_hot
=======================  ======  =======  =======  =======  =======
g_on_p5 (mS)             19.53   18.97    15.81    22.90    19.23
g_on_p4 (mS)             25.04   23.75    19.72    30.13    25.06
g_on_n1 (mS)             39.60   39.20    31.35    46.41    37.89
g_on_n0 (mS)             96.36   97.09    79.14    109.72   91.36
c_out_a (pF)             0.1756  0.1773   0.1787   0.1728   0.1740
c_out_b (pF)             1.726   1.748    1.754    1.698    1.703
c_g_p5 (pF)              0.3915  0.3773   0.3829   0.4064   0.4149
c_g_p4 (pF)              0.6452  0.6031   0.6211   0.6676   0.6858
c_g_n1 (pF)              0.4495  0.4251   0.4315   0.4655   0.4726
c_g_n0 (pF)              0.6529  0.6256   0.6350   0.6824   0.6907
lag_on_p5 (ns)           2.311   2.646    2.993    1.906    2.180
lag_off_p5 (ns)          1.940   2.365    2.625    1.555    1.767
lag_on_p4 (ns)           2.951   3.468    3.936    2.376    2.738
lag_off_p4 (ns)          1.252   1.495    1.643    1.024    1.152
lag_on_n1 (ns)           2.670   3.126    3.565    2.155    2.457
lag_off_n1 (ns)          1.191   1.476    1.577    0.971    1.086
lag_on_n0 (ns)           2.129   2.503    2.785    1.764    2.002
lag_off_n0 (ns)          1.792   2.154    2.422    1.417    1.600
i_bias_vdd5 (nA)         60.41   52.03    55.12    70.84    78.52
i_bias_vdd18 (nA)        0.006   0.003    0.009    0.006    0.075
P_q transistors (uW)     0.3052  0.2359   0.2526   0.3940   0.4715
P_q model (uW)           0.3021  0.2377   0.2517   0.3897   0.4320
E_transistors (pJ)       245.85  194.80   197.78   303.42   312.96
E_model (pJ)             245.49  195.00   197.64   303.06   309.25
energy_error_pct         0.146   0.105    0.072    0.119    1.186
=======================  ======  =======  =======  =======  =======

The largest error, at ff_hot, is the leakage of the level shifters, gate driver and stage (0.039 uW in the chain
run), which the model leaves out on purpose. One run took 84 to 96 s of ngspice CPU time at each corner (84 s at
ss_cold) on a shared 8-core machine, and the five corners took 4 min 25 s with two runs in parallel.

The first model drew no static current at all and missed the row at tt with 12.43%, because the hold detector's
bias (0.30 uW, 12% of the period's energy) was missing. The design note "Model energy without the hold detector's
bias" records the run and the change. To check that static current outside the fitted terms still shows, the bench
was also run by hand at tt on two altered copies of the netlist. With 20 Mohm from vdd5 to vss inside each level
shifter, the fit was unchanged, the transistors' quiescent power rose to 2.81 uW and energy_error_pct to 50.49%.
With the gate of xcross_qb in each level shifter tied to its own drain, which draws static current only while
its sel input is high, the gate capacitances stayed within 0.05 pF of their nominal values and energy_error_pct
rose to 57.35% (582.24 pJ on the transistors against 248.35 pJ on the model). Before the per-state subtraction
described above, the same alteration had raised c_g_p4 to 1.30 pF and c_g_n1 to 1.10 pF, and the error was 47.34%.

Long records
------------

Both records run at tt (``CORNER=`` selects another corner) and are outside CI. Each first runs the model bench
into its own folder and takes the fitted values, header and netlist from there.

``make model-burst`` (1.5 min at tt) runs 64 symbols at 80 MHz on the model: 0 eight times, then +1, 0, -1 and 0 four
times each, three times over, then +1 and -1 four times each, followed by a return to 0 held 400 ns. The results are
in build/model_burst/burst.txt. In the run of the current model the burst (4 of 3-4, 4 of 4-5, 3 of 4-3, 3 of 5-4 and
1 of 5-3) took 498.37 pJ above the quiescent power, against 515.37 pJ from the model's per-transition energies, which
are taken with 400 ns holds. The cause of the 3% difference within 12.5 ns symbols was not looked into.

``make model-sweep`` draws the power of four pulse shapes against their period from 1 us to 1000 us into
doc/power_period.png and writes its numbers to build/model_sweep/sweep.txt. The power of a period is
P = sum_j N_j E_j / T + P_q, with E_j and P_q once from a model run of the six transitions and once from the
transitions bench on the transistors at the same corner. At each point marked in the plot, one whole period of the
shape (levels held 300 ns) was also run on the transistors and on the model. The figures below are from
``make model-sweep`` at tt on 2026-12-22, which took 10 min 18 s on one core.

=========================  ==============  ==============
Coefficient at tt          Model           Transistors
=========================  ==============  ==============
E_34 (pJ)                  147.82          152.38
E_45 (pJ)                  181.74          178.34
E_35 (pJ)                  362.45          362.26
E_43 (pJ)                  -86.20          -90.51
E_54 (pJ)                  -122.72         -118.72
E_53 (pJ)                  -176.12         -177.48
P_q (uW)                   0.3021          0.3052
=========================  ==============  ==============

=========================  ============================  ======  ==========  ================
Shape                      N (34, 45, 35, 43, 54, 53)    T (us)  Model (uW)  Transistors (uW)
=========================  ============================  ======  ==========  ================
unipolar 4-5-4             0, 1, 0, 0, 1, 0              2       29.707      30.014
bipolar 4-5-3-4            1, 1, 0, 0, 0, 1              2       76.880      76.795
three-level 4-5-4-3-4      1, 1, 0, 1, 1, 0              2       60.715      61.135
N sequence                 2, 1, 0, 1, 0, 1              2       107.791     107.824
N sequence                 2, 1, 0, 1, 0, 1              10      21.800      21.810
=========================  ============================  ======  ==========  ================

Closed shapes agree within 1.1% between model and transistor runs. The single coefficients differ by up to 4.8%
(E_43). The likely reason, not checked apart, is that the model books all of a gate's charge on the edge that raises
that gate, while the transistors share the channel and Miller charge of the switches between the two edges of a
side. Every closed shape has as many rising as falling edges on each side, so such shifts cancel in its power.

.. image:: power_period.png
   :alt: power against period for four pulse shapes, model and transistors

Limits of the model
-------------------

The lags place each gate's 50% point, but the model's gates settle exponentially, so output transition times,
dead times and overshoot are not fitted and must be read from the transistor benches. The drain junctions that let
outb dip below ground are not modelled, and outb's hold capacitor, which the stage connects to v4, is lumped into
c_out_b to vss. This moves energy between the v1 and v4 rails within a transition but not over a closed sequence.
Leakage of the level shifters, gate driver and stage is left out, and ready18 follows fixed rail levels rather
than the hold detector's fitted thresholds.
