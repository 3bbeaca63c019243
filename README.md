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

The datasheet (doc/datasheet.rst) describes the macro as a reference manual: pins, symbols and levels, operating
conditions, and the electrical characteristics over the corners, each figure with its source (Verilog-A model,
schematic, or transistors with the stage extracted) and the run that made it.

RESULTS_TABLE

## Use

| Command | What it does |
|---|---|
| `make` | builds the sequencer's Icarus image, the stage's GDS (build/gds/stage.gds, from layout/stage.py with KLayout's Python module) and the compiled model (build/model/coupledpulser.osdi, OpenVAF) |
| `make test` | pytest tests of the energy measurement, the rawfile reader and the model's gate charge; CI calls it |
| `make sim BENCH=handover CORNER=ff_cold` | one bench at one corner |
| `make signoff` | the whole sign-off of both configurations |
| `make burst` | the standard burst on transistors at tt, plotted to doc/burst.png |
| `make plots` | the datasheet's transition, energy, wake and ramp plots |
| `make model-burst`, `make model-sweep` | a 64-symbol burst and the pattern-power sweep on the fitted model (doc/power_period.png), outside CI |
| `make ramps-long` | every supply order with 100 us ramps at ss_cold and ff_hot on transistors, outside CI (tb/records.toml) |
| `make crossings` | each block's shortest bench at the crossing corners of tb/crossings.toml, outside CI |
| `make layout-png` | doc/stage_layout.png from the GDS |
| `make datasheet LABEL="..."` | the datasheet's characteristics tables (doc/characteristics.rst, generated) from the last whole sign-off run |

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

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, OpenVAF, the sky130A kit under PDK_ROOT (models and
sky130_fd_sc_hd), KLayout with its Python module (PYTHON_EXE), Magic and Netgen, Yosys and OpenROAD with the
OpenROAD-flow-scripts under FLOW_HOME, GNU Make, Python 3 with NumPy, Matplotlib and pytest, and `signoff`, the
sign-off command of this machine. signoff runs every bench at the five corners of the locked limits, with
fixed-seed mismatch where a row asks for it, holds each figure to its limit, and plants each fault of the
configuration in a copy of the project. Only a last line of SIGNOFF PASS is signed off. Rows that stand in
signoff/pending turn a failure into SIGNOFF OPEN, which CI accepts, and CI prints that list.

The rawfile reader (python/coupledpulser/rawfile.py) is the project's own. spicelib's RawRead reads these files
too, but it is licensed under GPL-3.0 and brings in SciPy and psutil, which the project does not otherwise need.

`bash .ci/run` installs the Python packages, builds the Icarus image, the stage's GDS and the model from source,
runs `make test`, then `signoff run` on each configuration in signoff/ (the macro's models configuration and the
drawn stage's analog configuration). The sequencer's flow runs inside the models configuration as the seq_flow
bench, beside the analog benches.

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

The datasheet (doc/datasheet.rst) is the reference manual. doc/model.rst describes the Verilog-A model, its fit
and its long records, doc/sequencer.rst the sequencer with its testbench, reset test and flow, doc/records.rst the
100 us supply ramps, doc/design_review.rst the design review of the plan and of the first circuit,
doc/hv_original.rst what changed from the high-voltage original, doc/crossings.rst the runs at the crossing
corners, and doc/notes/ one note for each design attempt that failed. The per-transition energy follows
Integrated Differential Three-Level High-Voltage Pulser Output Stage for CMUTs (Section III.A, equations 3 to 5).
