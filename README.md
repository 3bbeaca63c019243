# coupledpulser

coupledpulser is a differential three-level transmit pulser hard macro on SKY130 (sky130A) for a wearable ultrasound
patch. It drives one CMUT element to 3, 4 and 5 V across its two terminals from a symbol stream of +1, 0 and -1.
Side A switches outa between the 5 V rail and the 4 V rail through two PMOS switches, and side B switches outb
between the 1 V rail and ground through two NMOS switches, so each switch holds at most one rail step. The 4 V
state (4 V rail and ground) is the receive bias and also the park state, which sleep, power-up and every clamp
force, so the element is held at 0.8 of the 5 V rail through sleep, wake and supply ramps in any order.

The 4 V and 1 V rails are supplied from outside at 0.8 and 0.2 of the 5 V rail. Every gate swings between ground
and the 5 V rail, and the only level translation is one 1.8 V to 5 V shift per side. Side B is taken from its
shifter's complementary output, so in 3-to-5 and 5-to-3 both shifters launch on the same kind of edge, and the gate
driver turns both off-going switches off on one edge and both on-going switches on together once both are seen
off.

```
 clk, pd, sym[1:0]                          vdd18         vdd5  v4  v1
        |                                     |             |    |   |
 +------v-----------+ sel_a +----------+ +---------+ pre_* +----------------+
 | coupledpulser_seq|------>| lvlshift |>|         |------>| stage          |--> outa
 | sync, symbol map,| sel_b +----------+ | gatedrv |       | 4 last stages, |
 | reset, sym_err   |------>| lvlshift |>|         |       | 4 switches     |--> outb
 +------------------+       +----------+ +---------+       +----------------+
        ^ ready18                ^ hold (clamp)
        |                        |
        +------------- holddet (on vdd5, senses vdd18)
```

## Results

The table is signoff's spec/table.md from the CI run of commit f5b17f6 on a clean clone, 2026-12-22, at the five
corners of the locked limits with fixed-seed mismatch where a row asks for it. Every figure is of the schematic: the
specification sets the binding rows on the extracted core, and the stage is not drawn yet, so those rows stand in
signoff/pending (layout, binding_rows_extracted). The first two rows are the burst at the typical corner and the
burst at every corner. Rows marked not measured have no bench yet and are on the pending list.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| symbol holds of the standard burst that reach their level, sequencer and transistors together | at least 9 | 9 |  | tt | 9 | 9 | met on the schematic |
| symbol holds of the standard burst that reach their level, sequencer and transistors together | at least 9 | 9 |  | tt | 9 | 9 | met on the schematic |
| each of the six transitions, 10 to 90% of the differential step, into the bench load | at most 8 | 5.625 | ns | ss_hot | 2.8627 | 5.625 | met on the schematic |
| each of the six transitions, 10 to 90%, at the typical corner | at most 5 | 4.5764 | ns | tt | 3.3733 | 4.5764 | met on the schematic (stretch) |
| differential output against its rail difference, 200 ns after each of the six edges | at most 15 | 0.63137 | mV | ss_hot | 0.18441 | 0.63137 | met on the schematic |
| charge drawn from the 5 V rail by the 3-to-5 transition, from 10 ns before the command to 400 ns after | at most 82.5 | 79.767 | pC | ff_hot sample 9 | 64.733 | 79.767 | met on the schematic |
| at each of the four switch handovers, the off-going switch is off before the on-going one turns on; a PMOS counts as on with its gate below vdd5 - 0.5 V, an NMOS with its gate above 0.5 V | at least 0 | 0.4681 | ns | ff_cold sample 9 | 0.4681 | 1.284 | met on the schematic |
| energy of N = [2,1,0,1,0,1] over transitions 3-4, 4-5, 3-5, 4-3, 5-4, 5-3 in 100 us, plus awake quiescent power; the sequencer is reported apart | at most 10 | 2.423 | uW | tt | 2.423 | 2.423 | met on the schematic |
| power-down pin release to the 90% point of the first commanded transition | at most 100 | 39.035 | ns | ss_hot | 36.214 | 39.035 | met on the schematic |
| differential output against 0.8 of the 5 V rail through sleep and wake, up to the first commanded edge | at most 50 | 2.7592e-05 | mV | ff_cold | 2.4408e-05 | 2.7592e-05 | met on the schematic |
| differential output against 0.8 of the 5 V rail through ramps of either supply, one order of supplies a run, wherever the 5 V rail is above 3 V | at most 50 | 6.0887 | mV | ff_hot ramp_order=1 | 4.7496 | 6.0887 | met on the schematic |
| largest distance of a switch gate from the rail that it is driven to, as a share of the 5 V rail, wherever that rail is above 3 V | at most 10 | 0.014101 | % | ff_hot ramp_order=1 | 0.010457 | 0.014101 | met on the schematic |
| sum of the mean currents of all four rails of the analog macro, asleep | at most 200 | 83.453 | nA | ff_hot | 83.453 | 83.453 | met on the schematic |
| 5 V rail current of the hold detector, with the 1.8 V rail present and absent | at most 500 | 76.951 | nA | ff_hot | 27.089 | 76.951 | met on the schematic |
| 5 V rail level at which the self-biased detector has parked the gates, rail rising in 1 us and in 100 us with 1.8 V absent | at most 3 | 0.86896 | V | tt | 0.56011 | 0.86896 | met on the schematic |
| energy of the N sequence from the Verilog-A model against the transistors, at each corner | at most 10 |  | % |  |  |  | not measured |
| mismatches of the self-checking sequencer bench against its reference model | at most 0 |  |  |  |  |  | not measured |
| sequencer outputs that are unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| violations left by the router | at most 0 |  |  |  |  |  | not measured |
| on-going gates of the two sides crossing their on-thresholds in 3-to-5 and 5-to-3 | at most 0.2 | 0.077 | ns | ff_hot sample 8 | 0.002 | 0.077 | met on the schematic |
| outa above the 5 V rail in any transition, so that no drain junction conducts | at most 300 | 195.41 | mV | tt | 140.93 | 195.41 | met on the schematic |
| outb below ground in any transition, so that no drain junction conducts | at most 300 | 208.67 | mV | ff_hot | 157.72 | 208.67 | met on the schematic |
| outa above the 5 V rail through both-side moves, with mismatch | at most 300 | 192.72 | mV | tt sample 10 | 128.18 | 192.72 | met on the schematic |
| outb below ground through both-side moves, with mismatch | at most 300 | 63.632 | mV | ss_cold sample 8 | 56.098 | 63.632 | met on the schematic |
| vdd18 current while the 5 V rail is below 0.5 V, in the orders where vdd18 is up then | at most 1 | 0.77451 | uA | ff_cold ramp_order=3 | 0.0050774 | 0.77451 | met on the schematic |
| the 5 V rail, left open through 1 Mohm, with vdd18 up | at most 100 | 55.39 | mV | ff_hot | 7.0273 | 55.39 | met on the schematic |

## Pins

The analog macro (subcircuit coupledpulser in spice/coupledpulser.spice) has these pins.

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vdd5 | supply | 4.5 to 5.5 V | 5 V rail, gate drive and side A's upper level |
| v4 | supply | 0.8 vdd5 | side A's lower level |
| v1 | supply | 0.2 vdd5 | side B's upper level |
| vss | supply | 0 V | ground, side B's lower level |
| vdd18 | supply | 1.62 to 1.98 V | logic supply, level shifter inputs |
| sel_a | input | vdd18 | high connects outa to vdd5, low to v4 |
| sel_b | input | vdd18 | high connects outb to v1, low to vss |
| ready18 | output | vdd18 | high while both rails are good; holds the sequencer in reset otherwise |
| outa | output | vdd5 | element terminal, side A |
| outb | output | vdd5 | element terminal, side B |

The sequencer (rtl/coupledpulser_seq.sv) runs on vdd18 from an 80 MHz clock.

| Pin | Direction | Function |
|---|---|---|
| clk | input | symbol clock, rising edge |
| pd | input | power-down, asynchronous reset while high |
| ready18 | input | from the macro, asynchronous reset while low |
| sym[1:0] | input | two's complement symbol: 01 is +1, 00 is 0, 11 is -1, 10 is reserved |
| sel_a, sel_b | output | registered side commands to the macro |
| sym_err | output | set by the reserved code, which is held as 0, until the next reset |

| Symbol | sel_a | sel_b | outa | outb | Element |
|---|---|---|---|---|---|
| +1 | 1 | 0 | vdd5 | vss | 5 V |
| 0 | 0 | 0 | v4 | vss | 4 V (park) |
| -1 | 0 | 1 | v4 | v1 | 3 V |

The release of pd and ready18 passes two synchroniser flip-flops, and the first symbol is taken on the next edge.

## Use

`make burst` runs the standard burst on transistors at the typical corner, sequencer included, and plots it to
doc/burst.png (`make burst CORNER=ss_hot` for another corner). `make test` builds the sequencer's Icarus image and
runs the pytest tests of the energy measurement; CI calls it. `make sim BENCH=handover CORNER=ff_cold` runs one
bench at one corner, and `make signoff` the whole sign-off.

![Standard burst at tt](doc/burst.png)

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, the sky130A kit under PDK_ROOT (models and
sky130_fd_sc_hd), GNU Make, Python 3 with NumPy, Matplotlib and pytest, and `signoff`, the sign-off command of this
machine. signoff runs every bench at the five corners of the locked limits, with fixed-seed mismatch where a row
asks for it, and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN, which CI accepts, and CI prints that list.

`bash .ci/run` installs the Python packages, builds the Icarus image from source, runs `make test`, then
`signoff run` on each configuration in signoff/.

## Benches

Each bench is a plain ngspice deck in tb/ that includes the analog top. Rails come through 0.5 ohm and 1 nF,
commands through sky130_fd_sc_hd__buf_2 cells on vdd18, and currents are taken at the macro's pins. The sequencer
runs under d_cosim in burst, wake and ramps. CPU time is for one run at ss_cold from `signoff sim ... --corner
ss_cold -j 1`, measured on this machine on 2026-12-22.

| Bench | What it runs | CPU a run |
|---|---|---|
| burst | wake, 0 x8, +1 x4, -1 x4, +1 x4, -1 x4, 0 x4, -1 x4, 0 x4, +1 x4, 0 x8, sleep | 13 s |
| transitions | 4-5-4-3-5-3-4, each level held 400 ns; energy post script | 36 s |
| handover | 4-3-5-3-4, each level held 500 ns | 29 s |
| wake | 1 us awake at 0, 1 us asleep, release with +1 waiting | 28 s |
| ramps | one supply order a run (ramp_order 3 timed) | 82 s |
| sleep | both rails up, parked, 20 us | 3 s |
| backpower | vdd18 up, 5 V source opened through 1 Mohm | 3 s |
| holddet | hold detector alone, 5 V rail up in 1 us and 100 us, then vdd18 | 4 s |
| lvlshift_unit | level shifter alone, delay, skew and leakage | 5 s |
| stage_unit | gate driver and stage alone into the element | 25 s |

lvlshift_unit and stage_unit judge no row and are run by hand while a block is worked on.

The whole CI run of commit f5b17f6 on a clean clone took 26 min on 8 cores on 2026-12-22, against the plan's budget
of 30 minutes.

## Documents

doc/design_review.rst holds the design review of the plan, doc/hv_original.rst what changed from the high-voltage
original, and doc/notes/ one note for each design attempt that failed. The per-transition energy follows
Integrated Differential Three-Level High-Voltage Pulser Output Stage for CMUTs (Section III.A, equations 3 to 5).
