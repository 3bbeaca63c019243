"""Fit of the Verilog-A model from block runs of the transistors, and the model's energy against theirs."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from coupledpulser import energy, rawfile
from coupledpulser.energy import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "tb" / "model"
OSDI = ROOT / "build" / "model" / "coupledpulser.osdi"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1")

# sel_a and sel_b of each level
COMMANDS = {4: (0, 0), 5: (1, 0), 3: (0, 1)}
N_SEQUENCE = (4, 5, 3, 4, 3, 4)
FIRST_EDGE = 300e-9
HOLD = 400e-9
EDGE = 0.1e-9

# charge window of each edge in the chain run
LEAD = 10e-9
WINDOW = 60e-9

SWITCHES = ("p5", "p4", "n1", "n0")


class SimulationError(RuntimeError):
    pass


def run(deck, name, folder):
    """Run one deck with ngspice in folder; a nonzero exit, an error line or a missing rawfile raises."""
    folder = Path(folder)
    path = folder / f"{name}.spice"
    path.write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode or errors:
        detail = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({detail}); see {folder / name}.log")
    raw = folder / f"{name}.raw"
    if not raw.exists():
        raise SimulationError(f"{name}: ngspice wrote no rawfile; see {folder / name}.log")
    return rawfile.read(raw)


def fill(template, **values):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if left := re.findall(r"@[A-Z_]+@", text):
        raise SimulationError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


def kit_cells(folder):
    """The standard cells that drive and read the macro, taken from the kit's own netlist."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    blocks = []
    for cell in KIT_CELLS:
        found = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not found:
            raise SimulationError(f"{library} has no cell {cell}")
        blocks.append(found.group(0))
    path = Path(folder) / "kit.spice"
    path.write_text("\n\n".join(blocks) + "\n")
    return path


def analog_top(folder):
    """The analog top without its own includes, so that the blocks come from the netlist that signoff gives."""
    lines = (ROOT / "spice" / "coupledpulser.spice").read_text().splitlines()
    path = Path(folder) / "top.spice"
    path.write_text("\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n")
    return path


def commands(levels, hold=HOLD, first=FIRST_EDGE):
    """PWL lists of the two commands for a level sequence, and the time at which the last level ends.

    hold is one time for every level after the first, or a list of them; a level equal to the one before adds no edge.
    """
    holds = list(hold) if np.ndim(hold) else [hold] * (len(levels) - 1)
    if levels[0] != 4 or len(holds) != len(levels) - 1:
        raise ValueError("a sequence starts from the park level 4 and has one hold for each later level")
    points = {0: ["0 0"], 1: ["0 0"]}
    state = COMMANDS[4]
    moment = first
    for level, duration in zip(levels[1:], holds):
        target = COMMANDS[level]
        for side in (0, 1):
            if target[side] != state[side]:
                points[side].append(f"{moment * 1e9:.4f}n {state[side]}")
                points[side].append(f"{(moment + EDGE) * 1e9:.4f}n {target[side]}")
        state = target
        moment += duration
    scale = {side: [f"{p.split()[0]} {{vdd18*{p.split()[1]}}}" for p in points[side]] for side in (0, 1)}
    return " ".join(scale[0]), " ".join(scale[1]), moment


def model_line(params):
    values = " ".join(f"{key}={value:.6g}" for key, value in params.items())
    return f"ndut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb cpmodel\n.model cpmodel coupledpulser {values}"


def sequence_deck(levels, name, folder, dut, cells=(), hold=HOLD, stop=None, osdi=OSDI):
    """A deck of a level sequence on the transistors (dut "transistors", with the cells to include) or on the model
    (dut the model's parameters)."""
    header = Path(folder) / "header.spice"
    cmd_a, cmd_b, end = commands(levels, hold)
    if dut == "transistors":
        include = "\n".join(f".include {path}" for path in cells)
        line = "xdut vdd18 vdd5 v4 v1 0 sel_a sel_b ready18 outa outb coupledpulser"
        pre = ""
    else:
        include = ""
        line = model_line(dut)
        pre = f"pre_osdi {osdi}"
    hold_text = " ".join(sorted({f"{value * 1e9:g}" for value in np.atleast_1d(hold)}))
    return fill("sequence.spice", HOLD=hold_text, HEADER=header, CELLS=include, KIT=Path(folder) / "kit.spice",
                FIXTURE=ROOT / "tb" / "fixture.spice", CMD_A=cmd_a, CMD_B=cmd_b, DUT=line, PRE=pre,
                STOP=f"{(stop or end) * 1e9:.1f}", RAW=f"{name}.raw")


def _mean(time, value, start, stop):
    return energy.integral(time, value, start, stop) / (stop - start)


def fit_stage(plot):
    """Output capacitances over their own swing, and the on-conductance of each switch at 50 mV."""
    time = plot["time"]
    fitted = {}
    for side, force in (("a", "vforce_a"), ("b", "vforce_b")):
        out = plot[f"v(out{side})"]
        swing = np.interp(295e-9, time, out) - np.interp(95e-9, time, out)
        charge = -energy.integral(time, plot[f"i({force})"], 95e-9, 295e-9)
        if swing < 0.5:
            raise MeasurementError(f"out{side} swung only {swing:.3f} V in the capacitance sweep")
        fitted[f"c_out_{side}"] = charge / swing
    # switch, output, force source, rail, window
    cases = (("p5", "outa", "vforce_a", "vdd5", 480e-9), ("n0", "outb", "vforce_b", None, 480e-9),
             ("p4", "outa", "vforce_a", "v4", 720e-9), ("n1", "outb", "vforce_b", "v1", 720e-9))
    for switch, out, force, rail, stop in cases:
        start = stop - 20e-9
        current = _mean(time, plot[f"i({force})"], start, stop)
        rail_level = _mean(time, plot[f"v({rail})"], start, stop) if rail else 0.0
        drop = rail_level - _mean(time, plot[f"v({out})"], start, stop)
        conductance = current / drop
        if not 1e-5 < conductance < 10:
            raise MeasurementError(f"switch {switch} conducts {conductance:.4g} S at {drop * 1e3:.1f} mV")
        fitted[f"g_on_{switch}"] = conductance
    for name in ("c_out_a", "c_out_b"):
        if not 0 < fitted[name] < 1e-9:
            raise MeasurementError(f"{name} came out at {fitted[name]:.4g} F")
    return fitted


def _first_crossing(time, signal, level, after, falling):
    for moment in energy.crossings(time, signal, level):
        if moment > after:
            index = np.searchsorted(time, moment)
            if (signal[min(index, len(signal) - 1)] < level) == falling:
                return moment
    raise MeasurementError(f"no {'falling' if falling else 'rising'} crossing of {level:.3f} V after {after * 1e9:.1f} ns")


def fit_chain(plot, c_out_a):
    """Charge drawn from vdd5 by each rising gate, and the lag from each sel edge to each gate."""
    time = plot["time"]
    threshold = float(np.max(plot["v(vdd18)"])) / 2
    edges = {}
    for side in ("a", "b"):
        found = energy.crossings(time, plot[f"v(sel_{side})"], threshold)
        if len(found) != 2:
            raise MeasurementError(f"sel_{side} crosses {threshold:.3f} V {len(found)} times, not twice")
        edges[side] = found
    first = edges["a"][0]
    quiet = (first - LEAD - 200e-9, first - LEAD)
    rail = _mean(time, plot["v(vdd5)"], *quiet)
    current = plot["i(vi_vdd5)"]
    quiescent = _mean(time, current, *quiet)

    # the static current of each state, taken at its end, is subtracted on both sides of the edges around it,
    # so that current drawn only in some states never counts as gate charge
    moments = sorted(edges["a"] + edges["b"])
    ends = moments[1:] + [float(time[-1]) + LEAD]
    static = [quiescent] + [_mean(time, current, end - LEAD - 40e-9, end - LEAD) for end in ends]

    def charge(moment):
        index = moments.index(moment)
        before = energy.integral(time, current, moment - LEAD, moment) - static[index] * LEAD
        return before + energy.integral(time, current, moment, moment + WINDOW) - static[index + 1] * WINDOW

    outa = plot["v(outa)"]
    rise_a, fall_a = edges["a"]
    rise_b, fall_b = edges["b"]
    swing_a = np.interp(rise_a + WINDOW, time, outa) - np.interp(rise_a - LEAD, time, outa)
    fitted = {
        "c_g_p4": (charge(rise_a) - c_out_a * swing_a) / rail,
        "c_g_p5": charge(fall_a) / rail,
        "c_g_n1": charge(rise_b) / rail,
        "c_g_n0": charge(fall_b) / rail,
    }
    for name, value in fitted.items():
        if not 1e-14 < value < 1e-10:
            raise MeasurementError(f"{name} came out at {value:.4g} F")

    # gate, edge, switch turning on, gate falling
    half = rail / 2
    cases = (("p5", rise_a, True, True), ("p4", rise_a, False, False), ("p5", fall_a, False, False),
             ("p4", fall_a, True, True), ("n1", rise_b, True, False), ("n0", rise_b, False, True),
             ("n1", fall_b, False, True), ("n0", fall_b, True, False))
    for gate, moment, on, falling in cases:
        crossing = _first_crossing(time, plot[f"v(g{gate})"], half, moment, falling)
        lag = crossing - moment
        if not 0 < lag < WINDOW:
            raise MeasurementError(f"gate {gate} lags its sel edge by {lag * 1e9:.3f} ns")
        fitted[f"lag_{'on' if on else 'off'}_{gate}"] = lag
    for gate in SWITCHES:
        level = plot[f"v(g{gate})"]
        for moment in (rise_a, fall_a, rise_b, fall_b):
            settled = np.interp(moment + WINDOW, time, level)
            if min(settled, rail - settled) > 0.02 * rail:
                raise MeasurementError(f"gate {gate} sits at {settled:.3f} V {WINDOW * 1e9:.0f} ns after an edge")
    return fitted, quiescent * rail


def period_energy(plot):
    """Energy of one period of the N pattern with the run's own quiescent power, and that power."""
    energies, quiescent = energy.transition_energies(plot)
    return energy.macro_power(energies, quiescent) * energy.PERIOD, quiescent


# printed names and scales of the fitted values
UNITS = {"i_bias": ("na", 1e9), "g_on": ("ms", 1e3), "c_out": ("pf", 1e12), "c_g": ("pf", 1e12), "lag": ("ns", 1e9)}


def printed(params):
    lines = []
    for name, value in params.items():
        prefix = next(key for key in UNITS if name.startswith(key))
        suffix, scale = UNITS[prefix]
        lines.append(f"{name}_{suffix} = {value * scale:.5g}")
    return lines


def prepare(folder, netlist):
    kit_cells(folder)
    return [Path(netlist), analog_top(folder)]


def fit_holddet(plot):
    """Static current of the hold detector on each rail, over the same window as the sequence's quiescent power."""
    time = plot["time"]
    start, stop = FIRST_EDGE - LEAD - 200e-9, FIRST_EDGE - LEAD
    fitted = {f"i_bias_{rail}": _mean(time, plot[f"i(vi_{rail})"], start, stop) for rail in ("vdd5", "vdd18")}
    if not 0 < fitted["i_bias_vdd5"] < 1e-5:
        raise MeasurementError(f"the hold detector draws {fitted['i_bias_vdd5'] * 1e9:.4g} nA from vdd5")
    return fitted


def fit(folder, header, netlist):
    plot = run(fill("stage.spice", HEADER=header, NETLIST=netlist, FIXTURE=ROOT / "tb" / "fixture.spice"), "stage", folder)
    params = fit_stage(plot)
    plot = run(fill("chain.spice", HEADER=header, NETLIST=netlist, KIT=Path(folder) / "kit.spice",
                    FIXTURE=ROOT / "tb" / "fixture.spice"), "chain", folder)
    gates, chain_quiescent = fit_chain(plot, params["c_out_a"])
    params.update(gates)
    plot = run(fill("holddet.spice", HEADER=header, NETLIST=netlist, KIT=Path(folder) / "kit.spice",
                    FIXTURE=ROOT / "tb" / "fixture.spice"), "holddet", folder)
    params.update(fit_holddet(plot))
    order = [f"g_on_{s}" for s in SWITCHES] + ["c_out_a", "c_out_b"] + [f"c_g_{s}" for s in SWITCHES]
    order += [f"lag_{kind}_{s}" for s in SWITCHES for kind in ("on", "off")]
    order += ["i_bias_vdd5", "i_bias_vdd18"]
    return {name: params[name] for name in order}, chain_quiescent


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is missing; run make osdi")
    if Path(header) != folder / "header.spice":
        (folder / "header.spice").write_text(Path(header).read_text())
    cells = prepare(folder, netlist)
    params, chain_quiescent = fit(folder, header, netlist)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

    transistors, quiescent_transistors = period_energy(
        run(sequence_deck(N_SEQUENCE, "sequence_transistors", folder, "transistors", cells), "sequence_transistors", folder))
    model, quiescent_model = period_energy(
        run(sequence_deck(N_SEQUENCE, "sequence_model", folder, params), "sequence_model", folder))
    if transistors <= 0:
        raise MeasurementError(f"the transistors' period energy is {transistors * 1e12:.3f} pJ")

    for line in printed(params):
        print(line)
    print(f"chain_quiescent_uw = {chain_quiescent * 1e6:.5f}")
    print(f"quiescent_transistors_uw = {quiescent_transistors * 1e6:.5f}")
    print(f"quiescent_model_uw = {quiescent_model * 1e6:.5f}")
    print(f"energy_transistors_pj = {transistors * 1e12:.4f}")
    print(f"energy_model_pj = {model * 1e12:.4f}")
    print(f"energy_error_pct = {abs(model - transistors) / transistors * 100:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


# records on the fitted model
SYMBOL_LEVELS = {1: 5, 0: 4, -1: 3}
BURST = [0] * 8 + ([1] * 4 + [0] * 4 + [-1] * 4 + [0] * 4) * 3 + [1] * 4 + [-1] * 4
SYMBOL = 12.5e-9
SIX = (4, 5, 4, 3, 5, 3, 4)
SHAPES = {"unipolar 4-5-4": (4, 5, 4), "bipolar 4-5-3-4": (4, 5, 3, 4), "three-level 4-5-4-3-4": (4, 5, 4, 3, 4),
          "N sequence": N_SEQUENCE}
# transistor and model runs of one whole period: shape, period, hold of each level
POINTS = [(shape, 2e-6, 300e-9) for shape in SHAPES] + [("N sequence", 10e-6, 300e-9)]
PERIODS = np.logspace(-6, -3, 31)


def counts(levels):
    found = [f"{a}{b}" for a, b in zip(levels, levels[1:]) if a != b]
    return [found.count(key) for key in energy.TRANSITIONS]


def window_energy(plot, start, stop):
    """Rail energy from start to stop less the quiescent power, taken over 200 ns before start, times the window."""
    time = plot["time"]
    power = energy.rail_power(plot)
    quiescent = _mean(time, power, start - 200e-9, start)
    return energy.integral(time, power, start, stop) - quiescent * (stop - start), quiescent


def loaded(fit, out):
    """The fitted parameters of a model bench run, with its header and kit cells copied into out."""
    fit = Path(fit).resolve()
    params = json.loads((fit / "model_params.json").read_text())
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "kit.spice"):
        (out / name).write_text((fit / name).read_text())
    return fit, params, out


def coefficients(folder, params):
    """Per-transition energies and quiescent power of the model, from a run of the six transitions."""
    plot = run(sequence_deck(SIX, "six_model", folder, params), "six_model", folder)
    return energy.transition_energies(plot)


def transistor_coefficients(post_log):
    values = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", Path(post_log).read_text(), re.MULTILINE))
    try:
        energies = {key: float(values[f"energy_{key}_pj"]) * 1e-12 for key in energy.TRANSITIONS}
        return energies, float(values["quiescent_uw"]) * 1e-6
    except KeyError as error:
        raise MeasurementError(f"{post_log} has no {error.args[0]}") from None


def burst(fit, out):
    fit, params, out = loaded(fit, out)
    levels = [4] + [SYMBOL_LEVELS[symbol] for symbol in BURST] + [4]
    holds = [SYMBOL] * len(BURST) + [HOLD]
    plot = run(sequence_deck(levels, "burst_model", out, params, hold=holds), "burst_model", out)
    start = FIRST_EDGE + 8 * SYMBOL - LEAD
    total, quiescent = window_energy(plot, start, float(plot["time"][-1]))
    energies, _ = coefficients(out, params)
    number = counts(levels)
    expected = sum(count * energies[key] for key, count in zip(energy.TRANSITIONS, number))
    lines = [f"symbols = {len(BURST)}", f"symbol_ns = {SYMBOL * 1e9:g}",
             *[f"transitions_{key} = {count}" for key, count in zip(energy.TRANSITIONS, number)],
             f"energy_burst_pj = {total * 1e12:.4f}", f"energy_from_coefficients_pj = {expected * 1e12:.4f}",
             f"quiescent_model_uw = {quiescent * 1e6:.5f}"]
    (out / "burst.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def sweep(fit, post_log, out, png):
    fit, params, out = loaded(fit, out)
    cells = [fit / "cells.spice", fit / "top.spice"]
    model_energies, model_quiescent = coefficients(out, params)
    transistor_energies, transistor_quiescent = transistor_coefficients(post_log)

    def equation(energies, quiescent, shape, period):
        return energy.macro_power(energies, quiescent, counts(SHAPES[shape]), period)

    lines = ["# coefficients, pJ and uW"]
    for key in energy.TRANSITIONS:
        lines.append(f"energy_{key}_pj model {model_energies[key] * 1e12:.4f} transistors {transistor_energies[key] * 1e12:.4f}")
    lines.append(f"quiescent_uw model {model_quiescent * 1e6:.5f} transistors {transistor_quiescent * 1e6:.5f}")
    lines.append("# shape, counts of 34 45 35 43 54 53, period us, power uW from the model's and the transistors' coefficients")
    for shape in SHAPES:
        for period in PERIODS:
            lines.append(f"{shape}; {' '.join(map(str, counts(SHAPES[shape])))}; {period * 1e6:.4g}; "
                         f"{equation(model_energies, model_quiescent, shape, period) * 1e6:.5f}; "
                         f"{equation(transistor_energies, transistor_quiescent, shape, period) * 1e6:.5f}")
    lines.append("# runs of one whole period: shape, period us, power uW of the model run, of the transistor run")
    measured = []
    for index, (shape, period, hold) in enumerate(POINTS):
        levels = SHAPES[shape]
        stop = FIRST_EDGE + period
        powers = []
        for dut in (params, "transistors"):
            name = f"point{index}_{'transistors' if dut == 'transistors' else 'model'}"
            plot = run(sequence_deck(levels, name, out, dut, cells, hold=hold, stop=stop), name, out)
            start = FIRST_EDGE - LEAD
            time = plot["time"]
            powers.append(energy.integral(time, energy.rail_power(plot), start, start + period) / period)
        measured.append((shape, period, *powers))
        lines.append(f"{shape}; {period * 1e6:.4g}; {powers[0] * 1e6:.5f}; {powers[1] * 1e6:.5f}")
    (out / "sweep.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    plot_sweep(model_energies, model_quiescent, transistor_energies, transistor_quiescent, measured, equation, png)


def plot_sweep(model_energies, model_quiescent, transistor_energies, transistor_quiescent, measured, equation, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.2))
    colours = dict(zip(SHAPES, ("tab:red", "tab:blue", "tab:green", "k")))
    for shape, colour in colours.items():
        axes.plot(PERIODS * 1e6, [equation(model_energies, model_quiescent, shape, p) * 1e6 for p in PERIODS],
                  color=colour, lw=1, label=f"{shape}, model")
        axes.plot(PERIODS * 1e6, [equation(transistor_energies, transistor_quiescent, shape, p) * 1e6 for p in PERIODS],
                  color=colour, lw=1, ls="--")
    for shape, period, model_power, transistor_power in measured:
        axes.plot(period * 1e6, transistor_power * 1e6, "o", mfc="none", color=colours[shape], ms=6)
        axes.plot(period * 1e6, model_power * 1e6, "x", color=colours[shape], ms=5)
    axes.plot([], [], color="gray", ls="--", label="transistor coefficients")
    axes.plot([], [], "o", mfc="none", color="gray", label="transistor run")
    axes.plot([], [], "x", color="gray", label="model run")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("period (us)")
    axes.set_ylabel("power (uW)")
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog-A model fit and records")
    commands_parser = parser.add_subparsers(dest="command", required=True)
    commands_parser.add_parser("bench", help="fit at the signoff corner and compare the N sequence")
    burst_parser = commands_parser.add_parser("burst", help="a burst of 64 symbols on the fitted model")
    burst_parser.add_argument("fit", help="folder of a model bench run")
    burst_parser.add_argument("out")
    sweep_parser = commands_parser.add_parser("sweep", help="pattern power against period")
    sweep_parser.add_argument("fit", help="folder of a model bench run")
    sweep_parser.add_argument("transitions", help="post.log of a transitions bench run at the same corner")
    sweep_parser.add_argument("out")
    sweep_parser.add_argument("png")
    options = parser.parse_args(argv)
    try:
        if options.command == "bench":
            bench()
        elif options.command == "burst":
            burst(options.fit, options.out)
        else:
            sweep(options.fit, options.transitions, options.out, options.png)
    except (SimulationError, MeasurementError, rawfile.RawFileError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"Error: model {options.command} failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
