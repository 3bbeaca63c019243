coupledpulser
=============

Differential three-level transmit pulser for one CMUT element, SKY130.

Description
-----------

coupledpulser drives the two terminals of one capacitive micromachined ultrasound transducer (CMUT) element so
that the element sees 3, 4 or 5 V. Side A switches outa between the 5 V rail (vdd5) and the 4 V rail (v4) through
two PMOS switches, and side B switches outb between the 1 V rail (v1) and ground through two NMOS switches. Each
switch therefore holds at most one rail step, and every device is a g5v0d10v5 transistor of the kit with its gate
driven between ground and vdd5. The 4 V state (outa on v4, outb on ground) is the receive bias and the park state.

A 1.8 V sequencer takes a symbol stream of +1, 0 and -1 at 80 MHz and commands the two sides. A level shifter for
each side translates its command to the 5 V domain, and a gate driver turns the off-going switch of a side off and
makes the on-going one only after the off-going switch is seen off. In 3-to-5 and 5-to-3 both sides move, and both
on-going switches are made on one common edge once both sides are idle. A self-biased hold detector on vdd5 parks
the gates in the 4 V state while vdd18 is absent, and holds the sequencer in reset through ready18 until both
rails are good. Power-down (pd) also parks the stage, so the element is held at 0.8 of vdd5 through sleep, wake and
supply ramps in any order.

Each of the four blocks (level shifter, gate driver, output stage and hold detector) is a hand-written SPICE
subcircuit and a drawn cell, and every figure of the analog macro is simulated on the cells as extracted from their
layouts. Only the few nets that run between the cells carry estimated wire loads until the macro is assembled.

Block diagram
-------------

::

     clk, pd, sym[1:0]                          vdd18          vdd5  v4  v1
            |                                     |              |    |   |
     +------v-----------+ sel_a +----------+ +---------+ pre_* +----------------+
     | coupledpulser_seq|------>| lvlshift |>|         |------>| stage          |--> outa
     | sync, symbol map,| sel_b +----------+ | gatedrv |       | 4 last stages, |
     | reset, sym_err   |------>| lvlshift |>|         |       | 4 switches     |--> outb
     +------------------+       +----------+ +---------+       +----------------+
            ^ ready18                ^ hold (clamp)
            |                        |
            +------------- holddet (on vdd5, senses vdd18)

Pins
----

Analog macro (subcircuit ``coupledpulser``):

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 60

   * - Pin
     - Direction
     - Domain
     - Function
   * - vdd5
     - supply
     - 4.5 to 5.5 V
     - 5 V rail, gate drive and the upper level of side A
   * - v4
     - supply
     - 0.8 vdd5
     - lower level of side A
   * - v1
     - supply
     - 0.2 vdd5
     - upper level of side B
   * - vss
     - supply
     - 0 V
     - ground and the lower level of side B
   * - vdd18
     - supply
     - 1.62 to 1.98 V
     - logic supply of the level shifter inputs and of ready18
   * - sel_a
     - input
     - vdd18
     - high connects outa to vdd5, low to v4
   * - sel_b
     - input
     - vdd18
     - high connects outb to v1, low to vss
   * - ready18
     - output
     - vdd18
     - high while both rails are good, holds the sequencer in reset otherwise
   * - outa
     - output
     - vdd5
     - element terminal of side A
   * - outb
     - output
     - vdd5
     - element terminal of side B

Sequencer (module ``coupledpulser_seq``, on vdd18):

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - symbol clock, rising edge, 80 MHz
   * - pd
     - input
     - power-down, asynchronous reset while high; the clock may stop while pd is high
   * - ready18
     - input
     - from the analog macro, asynchronous reset while low
   * - sym[1:0]
     - input
     - symbol, 01 is +1, 00 is 0, 11 is -1, 10 is reserved
   * - sel_a, sel_b
     - output
     - registered side commands to the analog macro
   * - sym_err
     - output
     - set by the reserved code, which parks the stage, until the next reset

Symbols and levels
------------------

.. list-table::
   :header-rows: 1

   * - Symbol
     - sym[1:0]
     - sel_a
     - sel_b
     - outa
     - outb
     - Element
   * - +1
     - 01
     - 1
     - 0
     - vdd5
     - vss
     - 5 V
   * - 0
     - 00
     - 0
     - 0
     - v4
     - vss
     - 4 V (park)
   * - -1
     - 11
     - 0
     - 1
     - v4
     - v1
     - 3 V
   * - reserved
     - 10
     - 0
     - 0
     - v4
     - vss
     - 4 V, sym_err set

The release of pd and ready18 passes two synchroniser flip-flops, and the first symbol is taken on the next clock
edge. A symbol reaches the macro one clock after it is sampled.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdd5
     - 4.5
     - 5.0
     - 5.5
     - V
   * - v4, v1
     - 
     - 0.8 vdd5, 0.2 vdd5
     - 
     - V
   * - vdd18
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - 0
     - 27
     - 70
     - C
   * - Symbol clock
     - 
     - 80
     - 
     - MHz
   * - Element, parallel capacitance
     - 
     - 30
     - 
     - pF
   * - Element, motional branch
     - 
     - 3 pF, 338 uH, 31.8 kohm
     - 
     - 

The figures below are given at five corners. Each bench feeds the rails through 0.5 ohm (vdd5, v4, v1) and 1 ohm
(vdd18) with 1 nF of decoupling, and the commands through sky130_fd_sc_hd__buf_2 cells on vdd18.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd5 (V)
     - vdd18 (V)
     - Temperature (C)
     - Passives
   * - tt
     - tt
     - 5.0
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 4.5
     - 1.62
     - 0
     - high
   * - ss_hot
     - ss
     - 4.5
     - 1.62
     - 70
     - high
   * - ff_cold
     - ff
     - 5.5
     - 1.98
     - 0
     - low
   * - ff_hot
     - ff
     - 5.5
     - 1.98
     - 70
     - low

Electrical characteristics
--------------------------

The tables of this section are generated by ``make datasheet`` from signoff's run folder of one whole sign-off
run, which they name. Min and max span the five corners and, where a row asks for
them, 10 fixed-seed mismatch samples at each. The source column says what was simulated.

.. include:: characteristics.rst

Transitions
-----------

Every transition is complete in under 8 ns at every corner. The slowest are 3-to-5 and 4-to-3 at ss_hot, where
the switches have the least overdrive. Falling transitions return charge from the element into v4 and v1, so the
energy that the rails see in them is negative and the macro's energy is carried by the rising ones.

.. figure:: transitions.png

   Differential output in each of the six transitions at tt, ss_hot and ff_cold, from the transitions bench with
   the extracted stage (``make plots`` on 2026-12-22, circuit of commit 4aab0ab).

.. figure:: energy.png

   Energy per transition at the five corners, from the same runs of the transitions bench.

Pattern power
-------------

The power of a periodic pattern with N_j transitions of kind j in a period T is

   P = (N_34 E_34 + N_45 E_45 + N_35 E_35 + N_43 E_43 + N_54 E_54 + N_53 E_53) / T + P_q

with E_j the energy of transition j and P_q the awake quiescent power, both from the Energy per transition table
for the transistors. The rising transitions dominate, and the falling ones return part of their energy. For the
N sequence (N = 2, 1, 0, 1, 0, 1 in 100 us) the equation gives the macro power P_N of that table, at most about
3.1 uW at the fast corners against the specification's 10 uW.

The Verilog-A model gives its own coefficients, which agree with the transistors' within 5% each and within about
1% on any closed pattern, because a gate charge that the model books on one edge of a side the transistors share
between both edges. At tt (``make model-sweep`` on 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Coefficient
     - E_34 (pJ)
     - E_45 (pJ)
     - E_35 (pJ)
     - E_43 (pJ)
     - E_54 (pJ)
     - E_53 (pJ)
     - P_q (uW)
   * - Model
     - 147.82
     - 181.74
     - 362.45
     - -86.20
     - -122.72
     - -176.12
     - 0.302
   * - Transistors
     - 152.38
     - 178.34
     - 362.26
     - -90.51
     - -118.72
     - -177.48
     - 0.305

.. figure:: power_period.png

   Power against period for four pulse shapes, from the model's and the transistors' coefficients at tt, with
   whole-period runs of the model and of the transistors at the marked points (``make model-sweep``).

The macro's power excludes the sequencer and the 1.8 V command buffers of the testbench, whose supply is kept apart.
The sequencer's own power is in the Sequencer section.

Sleep and wake
--------------

With pd high the stage is parked and the element is held at 0.8 of vdd5 by P4 and N0. The sleep current is the sum
of the mean currents of all four rails. After pd falls, the first commanded edge completes well inside the
specification's 100 ns. The characteristics give the wake time at one phase of the clock. A release at another phase
takes up to one clock period longer, because the sequencer's release takes 25 to 37.5 ns with the phase.

.. figure:: wake.png

   pd release and the first commanded edge at tt, from the wake bench with the sequencer under d_cosim and the
   extracted stage (``make plots`` on 2026-12-22, circuit of commit 4aab0ab).

Supply ramps
------------

Either supply may ramp first, in any order. While vdd18 is absent the hold detector parks the gates through the
level shifters' clamp inputs, and while pd is high the sequencer holds both commands low. The output stays within
50 mV of 0.8 of vdd5 once vdd5 passes 3 V. This holds with the stage parked (symbol 0, or pd high) before vdd18
moves. If vdd18 is lost while the stage holds +1 or -1, the element stays at that level, outside the 50 mV, until
the hold detector asserts hold some time after vdd18 has gone, and only then parks. Assert pd before vdd18 falls
where the park must follow at once. In CI each order is run with 2 us ramps.

With 100 us ramps, each order was also run outside CI at ss_cold and ff_hot on the transistors (``make
ramps-long``). The results are in Long supply ramps, section Results.

.. figure:: ramp.png

   vdd18 up first and down last (ramp_order 2) with 2 us ramps at tt, from the ramps bench with the extracted
   stage (``make plots`` on 2026-12-22, circuit of commit 4aab0ab). The lower panel is the held error while vdd5 is
   above 3 V.

Hold detector and ready18
-------------------------

The hold detector draws its current from vdd5 alone. It releases the park state once vdd18 passes its release level
and parks again below its assert level, with the hysteresis between them. ready18 rises once vdd5 passes its ready
level. After a fast vdd5 ramp ready18 rises only once the hold detector's bias has settled, some time after vdd5
passes the ready level. The sequencer takes no symbol before that, and the wake time holds for a pd release with
ready18 high. These thresholds are set by ratios of unit devices, so their spread under mismatch is small. The
characteristics table gives them over the five corners with 10 mismatch samples at each.

ready18 rises at 3.55 to 3.95 V of vdd5 on a 100 us ramp over the five corners with mismatch (ready_level), and
lower on slower ramps, so on a slow vdd5 ramp the sequencer can leave reset well before vdd5 is in range. The
characteristics hold with vdd5 in range. On the drawn detector the ready level is highest at ss with the rail at
5.5 V and vdd18 at 1.62 V, which the hold detector's own configuration holds to 4.2 V with 10 samples (4.125 V worst
before the starved hold output was added).

Between the ready level and 4.5 V the macro works, with the figures of Partial rail, which come from ``make
partial-rail``: the dead time with 10 mismatch samples at tt, ss_cold and ff_hot and the transitions at ss_cold and
ss_hot, all with vdd5 at 3.5 V on the extracted blocks. There the dead time stays at 1.11 ns or more over 10
samples at each corner, every transition completes within 6.90 ns, the level settles within 0.65 mV, and the
outputs pass their rails by at most 118 mV. These are records, not guaranteed characteristics.

The hold output follows release through a first inverter whose pull-down is starved by one bias unit, so the
detector draws only a short pulse of current at each release and assert edge of hold instead of conducting while
release crosses the middle of the rail. The charge of that pulse is held to 20 pC by the row hold_crowbar.

Gate drive past 5.5 V
---------------------

Each switch's gate swings between ground and vdd5, so with vdd5 at 5.5 V a gate-source voltage of 5.5 V is the
normal on state. In 5-to-4 the discharge of the element returns through N0 from ground, and outb dips below ground
for a few nanoseconds, so N0 sees more than vdd5 across its gate. The Peak gate drive table gives the largest
gate-source voltage of each switch and the total time that any switch spends above 5.55 V over the six transitions
of the transitions bench. With vdd5 at 5.5 V, N0 reaches about 5.7 V in 5-to-4 and 5-to-3 for a total of 2 to
2.5 ns, at the fast corners and likewise at any process. At the typical and slow corners, with vdd5 at 5.0 and
4.5 V, no switch passes 5.55 V. The effect of this transient on the oxide's lifetime was not assessed.

Crossings
---------

Each block's shortest testbench was also run once, without mismatch, at seven crossing corners that the
specification's ranges allow (slow and cold at vdd5 5.5 V with either vdd18, fast and hot at vdd5 4.5 V, and the
passives against the transistors at both process extremes). Every block met its figures there in the run of
Crossing corners, which was made with only the output stage drawn. The crossings have not yet been rerun on the
four drawn cells (``make crossings`` now simulates them extracted). The figures are in Crossing corners, section Results.

Sequencer
---------

The sequencer is synthesised, placed and routed alone by the kit's stock OpenROAD flow on sky130_fd_sc_hd, and
timed at the slow (ss_100C_1v60) and fast (ff_n40C_1v95) Liberty corners with a 5% derate at 80 MHz. Its power at
80 MHz (seq_power_uw in the Sequencer table, from OpenROAD's report_power at tt_025C_1v80 with sym changing on a
quarter of the cycles) is drawn from vdd18 and is not part of the macro power. Its testbench, reset test, flow
settings and results are in Sequencer. The routed sequencer is not checked by DRC or LVS here.

Model
-----

A Verilog-A model (model/coupledpulser.va, for OpenVAF) with the pins of the analog macro represents each
switch as a smooth conductance of its gate node, and each gate as a capacitance charged from vdd5 and discharged to
ground through smooth driver conductances. Its parameters are fitted at each corner from block runs of the
transistors, and it is compared with them on the energy of one 100 us period of the N sequence (Model fit table,
row model_energy). The model gives energy and levels. Its transition times, dead times and overshoot are not
fitted. The equations, fit and records are in Verilog-A model.

Layout
------

Every block is a cell of its own, drawn by a short klayout.db script from a shared set of drawing primitives (a
multi-finger device with its guard ring, a via stack), with every port labelled on metal in the top cell. Each cell
passes DRC in KLayout's and Magic's rules and LVS (Magic and netgen) in its own sign-off configuration, which also
simulates it alone as extracted. The Drawn blocks table gives each cell's area, its extracted wiring capacitance
and the rows of its own configuration.

The level shifter draws its input pair and its cross-coupled pair as mirror images about the cell's axis, with
dummies at the row ends, and keeps its 1.8 V input devices in an n-well of their own on vdd18, outside the
thick-oxide marker. The gate driver draws the chains of side A and side B alike, one over the other, with each
feedback inverter beside the last-stage input that it reads and the outputs on the edge that faces the stage. The
hold detector draws its 36 mirror units in one interleaved row with dummies at both ends, the 16-unit device around
its one-unit partner in a common-centroid block, the long NMOS units in one row, and its two MIM capacitors over
the rows.

The stage cell holds the four switches as multi-finger devices with their gates strapped at both finger ends, each
in its own guard ring, the four last driver stages beside the gates that they drive, and a 1 pF MOS capacitor from
outb to v4 that holds the floating output pair in both-side moves. outa and outb run on metal 3, vdd5 and vss on
metal 4. The cell is 48.8 by 49.4 um (2409 um2). DRC and LVS are clean in the stage's own sign-off configuration.

.. figure:: stage_layout.png

   Output stage layout, drawn by layout/stage.py (KLayout rendering of build/gds/stage.gds).

.. figure:: lvlshift_layout.png

   Level shifter layout, drawn by layout/lvlshift.py.

.. figure:: gatedrv_layout.png

   Gate driver layout, drawn by layout/gatedrv.py.

.. figure:: holddet_layout.png

   Hold detector layout, drawn by layout/holddet.py.

Not met, not built and not checked
----------------------------------

Every row of the specification is met in the run named at the head of the characteristics tables. The fourth
level that later work adds is not built.

These were not checked:

- The cells are not yet placed together: the nets between them (hold, the shifter outputs and the driver
  outputs) carry estimated wire loads of 5 to 10 fF, and no top-level DRC or LVS exists.
- The routed sequencer's layout is not checked by DRC or LVS, and the sequencer and the analog macro are not yet
  placed together.
- The gate driver's own configuration drives the stage's schematic, not its extraction. The macro's rows
  simulate the four extracted cells together.
- Transition times, settled levels and energies are given without mismatch. Mismatch is sampled in the rows that
  ask for it (dead time, skew, rail charge, excursions, sleep current and the hold detector).
- The 3% difference between a 64-symbol burst on the model and the sum of the model's per-transition energies was
  not looked into.
