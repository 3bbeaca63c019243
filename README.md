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
off. The output stage is drawn (layout/stage.py), and every bench simulates it as extracted from that layout.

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

The table is signoff's spec/table.md from the CI run of commit 4aab0ab on a clean clone with an empty HOME,
2026-12-22, at the five corners of the locked limits with fixed-seed mismatch where a row asks for it. The Netlist
column says what was simulated. "extracted stage" means the output stage as extracted from its layout (Magic,
capacitance only) inside the analog top, with the level shifters, gate driver and hold detector as schematics, so
signoff's own status reads "on the schematic" for those rows too. "schematic" means the hold detector's own benches,
which contain no stage. The first two rows are the burst at the typical corner and the burst at every corner. Rows
marked not measured have no bench yet and are on the pending list.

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
| energy of the N sequence from the Verilog-A model against the transistors, at each corner | at most 10 |  | % |  |  |  |  | not measured, pending |
| mismatches of the self-checking sequencer bench against its reference model | at most 0 |  |  |  |  |  |  | not measured, pending |
| sequencer outputs that are unknown after reset, in Icarus | at most 0 |  |  |  |  |  |  | not measured, pending |
| worst setup slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  |  | not measured, pending |
| worst hold slack of the routed sequencer at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  |  | not measured, pending |
| violations left by the router | at most 0 |  |  |  |  |  |  | not measured, pending |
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

In the same run the drawn stage's own configuration (signoff/stage.toml) ended in SIGNOFF PASS: no DRC error, an
LVS match of 13 devices and 14 ports, the planted well-tap fault caught by LVS, and the stage transition row met at
5.678 ns worst (ss_hot) against 8 ns. The planted start-up fault of the hold detector was caught by the row
hold_detector_loop.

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

`make` builds the sequencer's Icarus image and the stage's GDS (build/gds/stage.gds, from layout/stage.py with
KLayout's Python module). `make burst` runs the standard burst on transistors at the typical corner, sequencer
included, and plots it to doc/burst.png (`make burst CORNER=ss_hot` for another corner). `make test` runs the pytest
tests of the energy measurement; CI calls it. `make sim BENCH=handover CORNER=ff_cold` runs one bench at one
corner, and `make signoff` the whole sign-off of both configurations. `make layout-png` draws doc/stage_layout.png
from the GDS, and `make crossings` runs each block's shortest bench at the crossing corners of tb/crossings.toml,
outside CI.

The plot below is from `make burst` at tt on commit 4aab0ab, with the extracted stage.

![Standard burst at tt](doc/burst.png)

## Output stage layout

The stage cell holds the four switches as multi-finger g5v0d10v5 devices with their gates strapped at both finger
ends, each in its own guard ring (n-tap on vdd5 around each PMOS, p-tap on vss around each NMOS), the four last
driver stages beside the gates that they drive, and the output hold capacitor. outa and outb run on metal 3, vdd5
and vss on metal 4. The cell is 48.8 x 49.4 um (2409 um2) with 439 fF of extracted wiring.

signoff/stage.toml judges the drawn stage on its own: DRC in KLayout's and Magic's rules, LVS by Magic and netgen,
and the transition row on the stage driven by the gate driver's schematic at tt, ss_hot and ff_cold. Its planted
fault ties the 4 V switch's guard ring to v4, which LVS must catch. In signoff/coupledpulser.toml the stage's layout
key makes every bench simulate the extracted stage inside the analog top.

![Output stage layout](doc/stage_layout.png)

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, the sky130A kit under PDK_ROOT (models and
sky130_fd_sc_hd), KLayout with its Python module (PYTHON_EXE), Magic and Netgen, GNU Make, Python 3 with NumPy,
Matplotlib and pytest, and `signoff`, the sign-off command of this machine. signoff runs every bench at the five corners of the locked limits, with fixed-seed mismatch where a row
asks for it, and holds each figure to its limit. Only a last line of SIGNOFF PASS is signed off. While rows stand in
signoff/pending the verdict is SIGNOFF OPEN, which CI accepts, and CI prints that list.

`bash .ci/run` installs the Python packages, builds the Icarus image and the stage's GDS from source, runs
`make test`, then `signoff run` on each configuration in signoff/ (the macro's models configuration and the drawn
stage's analog configuration).

## Benches

Each bench is a plain ngspice deck in tb/ that includes the analog top. Rails come through 0.5 ohm and 1 nF,
commands through sky130_fd_sc_hd__buf_2 cells on vdd18, and currents are taken at the macro's pins. The sequencer
runs under d_cosim in burst, wake and ramps. Times are from the CI run of commit 4aab0ab on 8 cores, with 8 runs
in parallel: the wall time of one run at ss_cold (sample 1, or ramp_order 3) and each bench's share of the 6,764 s
that all runs of the models configuration took together.

| Bench | What it runs | Runs in CI | One run at ss_cold | Share |
|---|---|---|---|---|
| burst | wake, 0 x8, +1 x4, -1 x4, +1 x4, -1 x4, 0 x4, -1 x4, 0 x4, +1 x4, 0 x8, sleep | 5 | 22 s | 1.8% |
| transitions | 4-5-4-3-5-3-4, each level held 400 ns; energy post script | 5 | 84 s | 5.9% |
| handover | 4-3-5-3-4, 4-3 and 3-5 held 400 ns, 5-3 held 100 ns | 50 | 36 s | 24.1% |
| deadtime | 4-5-4-3-5-3-4, each level held 25 ns | 50 | 6 s | 4.9% |
| wake | 1 us awake at 0, 1 us asleep, release with +1 waiting | 5 | 50 s | 3.8% |
| ramps | one supply order a run | 20 | 182 s | 53.7% |
| sleep | both rails up, parked, 20 us | 11 | 5 s at ff_hot | 0.8% |
| backpower | vdd18 up, 5 V source opened through 1 Mohm | 5 | 4 s | 0.3% |
| holddet | hold detector alone, 5 V rail up in 1 us and 100 us, vdd18 up and down, 5 V rail up under vdd18 | 55 | 5 s | 4.3% |
| holddet_step | hold detector alone, 10 ns steps of the 5 V rail between 4.5 and 5.5 V | 5 | 6 s | 0.5% |
| lvlshift_unit | level shifter alone, delay, skew and leakage | 0 | | |
| stage_unit | gate driver and drawn stage alone into the element | 3, in signoff/stage.toml | 47 to 50 s | |

lvlshift_unit judges no row and is run by hand or at the crossings. stage_unit holds the drawn stage's own row in
signoff/stage.toml; the extracted stage makes it about twice as slow as the schematic (59 s against 28 s at tt with
`signoff sim -j 1`).

The whole CI run of commit 4aab0ab on a clean clone took 15 min on 8 cores on 2026-12-22: 14.2 min for the models
configuration (its planted fault 30 s of that) and about 1 min for the stage's configuration, against the plan's
budget of 30 minutes. The CI run of commit f5b17f6, before the stage was drawn, took 26 min on another 8-core machine.

## Documents

doc/design_review.rst holds the design review of the plan and of the first circuit, doc/hv_original.rst what
changed from the high-voltage original, doc/crossings.rst the runs at the crossing corners, and doc/notes/ one note
for each design attempt that failed. The per-transition energy follows
Integrated Differential Three-Level High-Voltage Pulser Output Stage for CMUTs (Section III.A, equations 3 to 5).
