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

RESULTS_TABLE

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

CI_TIME

## Documents

doc/design_review.rst holds the design review of the plan, doc/hv_original.rst what changed from the high-voltage
original, and doc/notes/ one note for each design attempt that failed. The per-transition energy follows
Integrated Differential Three-Level High-Voltage Pulser Output Stage for CMUTs (Section III.A, equations 3 to 5).
