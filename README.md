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
off. All four blocks are drawn (layout/stage.py, lvlshift.py, gatedrv.py and holddet.py, on the shared primitives
of layout/primitives.py), and every bench of the macro simulates them as extracted from their layouts.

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

The datasheet (doc/datasheet.rst) describes the macro as a reference manual: pins, symbols and levels, operating
conditions, and the electrical characteristics over the corners, each figure with its source (Verilog-A model,
schematic, or transistors with the stage extracted) and the run that made it.

The level shifter, gate driver and hold detector are now drawn, and every bench of the models configuration
simulates all four cells extracted. In the CI run of commit a6b2559 on a clean clone with an empty HOME
(2026-12-23) every configuration ended in SIGNOFF PASS, the models configuration with 39 of 39 rows met and 4 of 4
planted faults caught. Its handover runs gave at every corner with 10 samples a 3-to-5 charge of at most 81.66 pC
(ff_hot), outb at most 159 mV below ground (ff_cold), a side skew of at most 0.083 ns (ff_hot) and dead times of
at least 0.63 ns (ff_cold). The table below is still that of the previous circuit, with only the stage drawn.

The table is signoff's spec/table.md from the CI run of commit 488c0bd on a clean clone with an empty HOME,
2026-12-22, at the five corners of the locked limits with fixed-seed mismatch where a row asks for it. Both
configurations ended in SIGNOFF PASS. The Netlist column says what was simulated. "extracted stage" means the output
stage as extracted from its layout (Magic, capacitance only) inside the analog top, with the level shifters, gate
driver and hold detector as schematics, so signoff's own status reads "on the schematic" for those rows too.
"schematic" means the hold detector's own benches, which contain no stage. The first two rows are the burst at the
typical corner and the burst at every corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| symbol holds of the standard burst that reach their level, sequencer and transistors together | at least 9 | 9 |  | tt | 9 | 9 | extracted stage | met |
| symbol holds of the standard burst that reach their level, sequencer and transistors together | at least 9 | 9 |  | tt | 9 | 9 | extracted stage | met |
| each of the six transitions, 10 to 90% of the differential step, into the bench load | at most 8 | 5.6009 | ns | ss_hot | 2.8541 | 5.6009 | extracted stage | met |
| each of the six transitions, 10 to 90%, at the typical corner | at most 5 | 4.5548 | ns | tt | 3.3636 | 4.5548 | extracted stage | met (stretch) |
| differential output against its rail difference, 200 ns after each of the six edges | at most 15 | 0.63244 | mV | ss_hot | 0.18442 | 0.63244 | extracted stage | met |
| charge drawn from the 5 V rail by the 3-to-5 transition, from 10 ns before the command to 400 ns after | at most 82.5 | 79.686 | pC | ff_hot sample 9 | 64.597 | 79.686 | extracted stage | met |
| at each of the four switch handovers, the off-going switch is off before the on-going one turns on; a PMOS counts as on with its gate below vdd5 - 0.5 V, an NMOS with its gate above 0.5 V | at least 0 | 0.4812 | ns | ff_cold sample 9 | 0.4812 | 1.2995 | extracted stage | met |
| energy of N = [2,1,0,1,0,1] over transitions 3-4, 4-5, 3-5, 4-3, 5-4, 5-3 in 100 us, plus awake quiescent power; the sequencer is reported apart | at most 10 | 2.4562 | uW | tt | 2.4562 | 2.4562 | extracted stage | met |
| power-down pin release to the 90% point of the first commanded transition | at most 100 | 39.044 | ns | ss_hot | 36.21 | 39.044 | extracted stage | met |
| differential output against 0.8 of the 5 V rail through sleep and wake, up to the first commanded edge | at most 50 | 3.0014e-05 | mV | ff_cold | 2.6207e-05 | 3.0014e-05 | extracted stage | met |
| differential output against 0.8 of the 5 V rail through ramps of either supply, one order of supplies a run, wherever the 5 V rail is above 3 V | at most 50 | 6.0747 | mV | ff_hot ramp_order=2 | 4.7747 | 6.0747 | extracted stage | met |
| largest distance of a switch gate from the rail that it is driven to, as a share of the 5 V rail, wherever that rail is above 3 V | at most 10 | 0.014704 | % | ff_hot ramp_order=1 | 0.011123 | 0.014704 | extracted stage | met |
| sum of the mean currents of all four rails of the analog macro, asleep | at most 200 | 86.627 | nA | ff_hot | 86.627 | 86.627 | extracted stage | met |
| 5 V rail current of the hold detector, with the 1.8 V rail present and absent | at most 500 | 112.06 | nA | ff_hot | 51.258 | 112.06 | schematic | met |
| 5 V rail level at which the self-biased detector has parked the gates, rail rising in 1 us and in 100 us with 1.8 V absent | at most 3 | 0.86896 | V | tt | 0.61379 | 0.86896 | schematic | met |
| energy of the N sequence from the Verilog-A model against the transistors, at each corner | at most 10 | 1.1858 | % | ff_hot | 0.072 | 1.1858 | model against extracted stage | met |
| mismatches of the self-checking sequencer bench against its reference model | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| sequencer outputs that are unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | RTL | met |
| worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 5.599 | ns | tt | 5.599 | 5.599 | routed | met |
| worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 | 0.1571 | ns | tt | 0.1571 | 0.1571 | routed | met |
| violations left by the router | at most 0 | 0 |  | tt | 0 | 0 | routed | met |
| on-going gates of the two sides crossing their on-thresholds in 3-to-5 and 5-to-3 | at most 0.2 | 0.0604 | ns | ss_cold sample 6 | 0.0001 | 0.0604 | extracted stage | met |
| outa above the 5 V rail in any transition, so that no drain junction conducts | at most 300 | 96.36 | mV | ff_cold | 75.206 | 96.36 | extracted stage | met |
| outb below ground in any transition, so that no drain junction conducts | at most 300 | 209.72 | mV | ff_hot | 156.85 | 209.72 | extracted stage | met |
| outa above the 5 V rail through both-side moves, with mismatch | at most 300 | 98.41 | mV | ff_hot sample 5 | 65.587 | 98.41 | extracted stage | met |
| outb below ground through both-side moves, with mismatch | at most 300 | 114.19 | mV | ff_cold sample 2 | 48.117 | 114.19 | extracted stage | met |
| vdd18 current while the 5 V rail is below 0.5 V, in the orders where vdd18 is up then | at most 1 | 0.066625 | uA | ff_hot ramp_order=4 | 0.0028317 | 0.066625 | extracted stage | met |
| the 5 V rail, left open through 1 Mohm, with vdd18 up | at most 100 | 11.368 | mV | ff_hot | 1.6995 | 11.368 | extracted stage | met |
| dead time at each of the eight switch handovers of the six transitions, 4-5 and 5-4 included, with mismatch | at least 0 | 0.48121 | ns | ff_cold sample 6 | 0.48121 | 1.2978 | extracted stage | met |
| sum of the mean currents of all four rails of the analog macro, asleep, with mismatch | at most 200 | 90.867 | nA | ff_hot sample 2 | 83.808 | 90.867 | extracted stage | met |
| vdd18 level at which the hold detector releases the park state on a slow vdd18 ramp, with mismatch | at most 1.5 | 1.3893 | V | ss_cold sample 9 | 1.2949 | 1.3893 | schematic | met |
| vdd18 level at which the hold detector releases, kept above a logic supply that is still rising, with mismatch | at least 1.25 | 1.2949 | V | ff_cold sample 7 | 1.2949 | 1.3893 | schematic | met |
| release level less assert level of the hold detector, with mismatch | at least 50 | 158.22 | mV | ff_cold sample 2 | 158.22 | 201.08 | schematic | met |
| vdd18 level at which the hold detector parks the gates again on a falling vdd18 ramp, with mismatch | at least 1 | 1.1336 | V | ff_cold sample 7 | 1.1336 | 1.2046 | schematic | met |
| 5 V rail current of the hold detector, with the 1.8 V rail present and absent, with mismatch | at most 500 | 117.85 | nA | ff_hot sample 9 | 46.555 | 117.85 | schematic | met |
| 5 V rail level at which the hold detector's bias loop current reaches half its final value, rail rising in 1 us and in 100 us | at most 3 | 2.5289 | V | ss_hot sample 6 | 1.4155 | 2.5289 | schematic | met |
| 5 V rail level at which ready18 rises with the 1.8 V rail present, with mismatch | at most 4.2 | 3.9481 | V | ss_cold sample 9 | 3.5479 | 3.9481 | schematic | met |
| time for the hold detector's bias loop current to settle within 2% after a 10 ns step of the 5 V rail between 4.5 and 5.5 V, each way | at most 50 | 19.087 | us | ff_hot | 1.1503 | 19.087 | schematic | met |
| largest deviation of the bias loop current from its settled value in the last 100 us after each step, which a sustained oscillation would keep large | at most 0.1 | 0.00098691 | % | ss_hot | 0.00012356 | 0.00098691 | schematic | met |

In the same run the four planted faults of the models configuration were caught: the logic fault
seq_reserved_code by sequencer_bench (244 mismatches), the hold detector's start-up fault by hold_detector_loop
(99 V), the skipped confirmation gatedrv_confirm_skipped by deadtime_all_transitions (down to -0.27 ns at ss_hot),
and the level shifter diode lvlshift_cross_diode by model_energy (49.0 to 63.9% over the five corners). The drawn
stage's configuration (signoff/stage.toml) passed DRC, LVS (13 devices, 14 ports) and its transition row, and its
well-tap fault was caught by LVS.

## Use

| Command | What it does |
|---|---|
| `make` | builds the sequencer's Icarus image, the four cells' GDS (build/gds/CELL.gds, from layout/CELL.py with KLayout's Python module) and the compiled model (build/model/coupledpulser.osdi, OpenVAF) |
| `make test` | pytest tests of the energy measurement, the rawfile reader and the model's gate charge; CI calls it |
| `make sim BENCH=handover CORNER=ff_cold` | one bench at one corner |
| `make signoff` | the whole sign-off of every configuration in signoff/ |
| `make burst` | the standard burst on transistors at tt, plotted to doc/burst.png |
| `make plots` | the datasheet's transition, energy, wake and ramp plots |
| `make model-burst`, `make model-sweep` | a 64-symbol burst and the pattern-power sweep on the fitted model (doc/power_period.png), outside CI |
| `make ramps-long` | every supply order with 100 us ramps at ss_cold and ff_hot on transistors, outside CI (tb/records.toml) |
| `make crossings` | each block's shortest bench at the crossing corners of tb/crossings.toml, outside CI |
| `make partial-rail` | dead time and transitions with vdd5 at 3.5 V on the extracted blocks, outside CI (doc/partial_rail.rst) |
| `make layout-png` | doc/CELL_layout.png of each drawn cell from its GDS |
| `make datasheet LABEL="..."` | the datasheet's characteristics tables (doc/characteristics.rst, generated) from the last whole sign-off run |

The plot below is from `make burst` at tt on commit 4aab0ab, with the extracted stage.

![Standard burst at tt](doc/burst.png)

## Layout

Each block is a cell drawn by its own klayout.db script on the primitives of layout/primitives.py (a multi-finger
device with its guard ring, a guard ring, a via stack), with every port labelled on metal in the top cell. Each
cell has its own sign-off configuration of kind analog: DRC in KLayout's and Magic's rules, LVS by Magic and
netgen, and one or more rows on the cell alone as extracted. In signoff/coupledpulser.toml the four layout keys make
every bench simulate the extracted cells inside the analog top, and `signoff sim` names no analog block as a
schematic. The figures below are from each configuration's whole run on 2026-12-23 before the CI run, on the
drawings as committed for lvlshift and stage, and before the last resizing of the gate driver and the hold
detector's new hold output for those two.

| Cell | Configuration | Area (um2) | Wiring (fF) | Own rows, 10 samples at each corner of the configuration | Planted fault |
|---|---|---|---|---|---|
| stage | signoff/stage.toml | 2409 | 439 | stage_transition_time | p4 guard ring on v4, caught by LVS |
| lvlshift | signoff/lvlshift.toml | 1266 | 132 | lvlshift_rail_to_rail | |
| gatedrv | signoff/gatedrv.toml | 4138 | 504 | gatedrv_no_overlap | feedback inverter reading pre_p5, caught by LVS |
| holddet | signoff/holddet.toml | 5102 | 458 | holddet_current, holddet_ready_level, holddet_release_level | |

The locked rows of the three newer configurations take their 10 samples at every corner of the configuration. The
circuit faults of the models configuration (lvlshift_cross_diode, gatedrv_confirm_skipped and
holddet_kick_open) now make their slip in the schematic and in the layout script alike, so that the patched copy
still matches in LVS and the fault is simulated on the extracted cell.

![Output stage layout](doc/stage_layout.png)
![Level shifter layout](doc/lvlshift_layout.png)
![Gate driver layout](doc/gatedrv_layout.png)
![Hold detector layout](doc/holddet_layout.png)

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF, the sky130A kit under PDK_ROOT (models and
sky130_fd_sc_hd), KLayout with its Python module (PYTHON_EXE), Magic and Netgen, Yosys and OpenROAD with the
OpenROAD-flow-scripts under FLOW_HOME, GNU Make, Python 3 with NumPy, Matplotlib and pytest, and `signoff`, the
sign-off command of this machine. signoff runs every bench at the five corners of the locked limits, with
fixed-seed mismatch where a row asks for it, holds each figure to its limit, and plants each fault of the
configuration in a copy of the project. Only a last line of SIGNOFF PASS is signed off. Rows that stand in
signoff/pending turn a failure into SIGNOFF OPEN, which CI accepts, and CI prints that list.

The rawfile reader (python/coupledpulser/rawfile.py) is the project's own. spicelib's RawRead reads these files
too, but it is licensed under GPL-3.0 and brings in SciPy and psutil, which the project does not otherwise need.

`bash .ci/run` installs the Python packages, builds the Icarus image, the four cells' GDS and the model from
source, runs `make test`, then `signoff run` on each configuration in signoff/ (the macro's models configuration
and the four drawn cells' analog configurations). The sequencer's flow runs inside the models configuration as the seq_flow
bench, beside the analog benches.

## Benches

Each analog bench is a plain ngspice deck in tb/ that includes the analog top. Rails come through 0.5 ohm and 1 nF,
commands through sky130_fd_sc_hd__buf_2 cells on vdd18, and currents are taken at the macro's pins. The sequencer
runs under d_cosim in burst, wake and ramps. The model, seq_bench, seq_reset and seq_flow benches are commands.
Times are from the CI run of commit 488c0bd on 8 cores, with 8 runs in parallel: the wall time of one run at
ss_cold (sample 1, or ramp_order 3; the logic benches run once) and each bench's share of the 7,285 s that all runs
of the models configuration took together, faults apart.

| Bench | What it runs | Runs in CI | One run at ss_cold | Share |
|---|---|---|---|---|
| burst | wake, 0 x8, +1 x4, -1 x4, +1 x4, -1 x4, 0 x4, -1 x4, 0 x4, +1 x4, 0 x8, sleep | 5 | 23 s | 1.5% |
| transitions | 4-5-4-3-5-3-4, each level held 400 ns; energy post script | 5 | 73 s | 5.0% |
| handover | 4-3-5-3-4, 4-3 and 3-5 held 400 ns, 5-3 held 100 ns | 50 | 28 s | 20.9% |
| deadtime | 4-5-4-3-5-3-4, each level held 25 ns | 50 | 7 s | 4.9% |
| wake | 1 us awake at 0, 1 us asleep, release with +1 waiting | 5 | 61 s | 4.1% |
| ramps | one supply order a run, 2 us ramps | 20 | 185 s | 50.5% |
| sleep | both rails up, parked, 20 us | 11 | (ff_hot only) | 0.8% |
| backpower | vdd18 up, 5 V source opened through 1 Mohm | 5 | 5 s | 0.3% |
| holddet | hold detector alone, 5 V rail up in 1 us and 100 us, vdd18 up and down, 5 V rail up under vdd18 | 55 | 5 s | 3.8% |
| holddet_step | hold detector alone, 10 ns steps of the 5 V rail between 4.5 and 5.5 V | 5 | 6 s | 0.5% |
| model | block runs for the fit, then the N sequence on transistors and on the model | 5 | 101 s | 7.0% |
| seq_bench | sequencer against its reference model in Icarus, 40,000 cycles | 1 | 1 s | 0.0% |
| seq_reset | sequencer reset test in Icarus | 1 | under 1 s | 0.0% |
| seq_flow | the sequencer through the stock OpenROAD flow, then timing at both corners | 1 | 56 s | 0.8% |
| lvlshift_unit | level shifter alone, delay, skew and leakage | 0 | | |
| stage_unit | gate driver and drawn stage alone into the element | 3, in signoff/stage.toml | | |

lvlshift_unit judges no row and is run by hand or at the crossings. stage_unit holds the drawn stage's own row in
signoff/stage.toml.

The bench times above are from the circuit with only the stage drawn, and each bench's share for the drawn cells
is still to be measured.

The whole CI run of commit a6b2559 on a clean clone, with all four cells extracted, took 30 min on 8 cores alone on
the machine on 2026-12-23, and 204 CPU minutes summed over every process (user and system time from GNU time).
signoff reported 1229 s for the rows of the models configuration and 360 s for its four planted faults. That is
twice the 15 minutes and 100 CPU minutes aimed at. On 2 cores the CPU time alone would take over 100 min, close
to the 120-minute limit. No run on 2 cores was made.

The whole CI run of commit 488c0bd on a clean clone took 20 min on 8 cores on 2026-12-22: signoff reported 915 s
for the rows of the models configuration and 255 s for its four planted faults, and the stage's configuration took
about 1 min, against the plan's budget of 30 minutes. The CI run of commit 95601f4, which only moves shared Python helpers and left every figure as it was, took 18 min and
ended in SIGNOFF PASS on both configurations. The CI run of commit 4aab0ab, before the model, the sequencer
benches and three of the faults, took 15 min.

## Documents

The datasheet (doc/datasheet.rst) is the reference manual. doc/model.rst describes the Verilog-A model, its fit
and its long records, doc/sequencer.rst the sequencer with its testbench, reset test and flow, doc/records.rst the
100 us supply ramps, doc/design_review.rst the design review of the plan, of the first circuit and of the macro as built,
doc/hv_original.rst what changed from the high-voltage original, doc/crossings.rst the runs at the crossing
corners (not yet rerun on the drawn cells), doc/partial_rail.rst the runs with vdd5 at 3.5 V, and doc/notes/ one note for each design attempt that failed. The per-transition energy follows
Integrated Differential Three-Level High-Voltage Pulser Output Stage for CMUTs (Section III.A, equations 3 to 5).
