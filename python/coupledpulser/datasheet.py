"""Electrical characteristics tables of the datasheet, from one signoff run of the models configuration.

The tables are written as reStructuredText and included by the datasheet. Every figure is taken from the run's
values.csv or from the figure lines that the benches wrote into its logs; nothing is typed in here.
"""

import argparse
import csv
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BLOCKS = ("stage", "lvlshift", "gatedrv", "holddet")
TRANSITIONS = ("34", "45", "35", "43", "54", "53")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")

# rows of the characteristics table, in datasheet order: row, parameter, source
ROWS = (
    ("transition_time", "Transition time, each of six, 10 to 90%", "E"),
    ("settled_level", "Level error 200 ns after an edge", "E"),
    ("rail_charge_3to5", "5 V rail charge of 3-to-5, with mismatch", "E"),
    ("no_overlap", "Dead time, four handovers, with mismatch", "E"),
    ("deadtime_all_transitions", "Dead time, all eight handovers, with mismatch", "E"),
    ("side_skew", "Skew of the two sides in 3-5 and 5-3, with mismatch", "E"),
    ("outa_excursion", "outa above the 5 V rail", "E"),
    ("outb_excursion", "outb below ground", "E"),
    ("macro_power", "Macro power, N sequence in 100 us", "E"),
    ("model_energy", "Model against transistors, N sequence energy", "M"),
    ("wake_to_edge", "Power-down release to first edge", "E"),
    ("hold_through_wake", "Output error through sleep and wake", "E"),
    ("hold_through_ramps", "Output error through supply ramps", "E"),
    ("no_floating_gate", "Gate distance from its rail during ramps", "E"),
    ("sleep_current", "Sleep current, all rails", "E"),
    ("sleep_current_mismatch", "Sleep current, all rails, with mismatch", "E"),
    ("vdd18_back_power", "vdd18 current with the 5 V rail absent", "E"),
    ("vdd5_not_back_powered", "Open 5 V rail with vdd18 up", "E"),
    ("hold_detector_current_mismatch", "Hold detector current, with mismatch", "D"),
    ("hold_release_level", "Hold release level of vdd18, with mismatch", "D"),
    ("hold_assert_level", "Hold assert level of vdd18, with mismatch", "D"),
    ("hold_hysteresis", "Hold detector hysteresis, with mismatch", "D"),
    ("ready_level", "5 V rail level at which ready18 rises, with mismatch", "D"),
    ("hold_detector_startup", "5 V rail level with the gates parked", "D"),
    ("hold_detector_loop", "5 V rail level with the bias loop running, with mismatch", "D"),
    ("hold_detector_settling", "Bias loop settling after a 5 V rail step", "D"),
    ("hold_crowbar", "Hold detector charge at a hold edge, with mismatch", "D"),
    ("sequencer_bench", "Sequencer bench mismatches", "R"),
    ("sequencer_reset", "Sequencer outputs unknown after reset", "R"),
    ("sequencer_setup_slack", "Sequencer setup slack, slow and fast, 5% derate", "F"),
    ("sequencer_hold_slack", "Sequencer hold slack, slow and fast, 5% derate", "F"),
    ("sequencer_routing", "Sequencer routing violations", "F"),
)

SOURCES = (
    ("E", "transistors with all four blocks extracted from their layouts"),
    ("D", "transistors, the hold detector alone with both level shifters as its load, all extracted"),
    ("M", "Verilog-A model against transistors with the stage extracted"),
    ("R", "sequencer RTL in Icarus"),
    ("F", "sequencer routed by the stock OpenROAD flow, timed at its slow and fast Liberty corners"),
)


class DatasheetError(ValueError):
    pass


def figures(log):
    """{name: [values]} from the name = value lines of one bench log."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            found.setdefault(match[1], []).append(float(match[2]))
    return found


def limits(config):
    """{row: (min, max, unit)} from a configuration and the files that it includes."""
    rows = {}
    pending = [Path(config)]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if include := data.get("include"):
            pending.extend(Path(name) for name in ([include] if isinstance(include, str) else include))
        for row in data.get("spec", []):
            rows[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return rows


def values(run):
    """{row: {corner: [values]}} from the run's values.csv, samples folded into their corner."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run signoff first")
    table = {}
    with path.open() as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split()[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    if value == 0 or 0.01 <= abs(value) < 1e4:
        return f"{value:.4g}"
    return f"{value:.3g}"


def table(header, body, widths=None):
    """A list-table in reStructuredText."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header] + body:
        lines.append("   * - " + str(row[0]))
        lines.extend("     - " + str(cell) for cell in row[1:])
    return lines + [""]


def characteristics(run, config):
    found = values(run)
    bounds = limits(config)
    body = []
    for name, parameter, source in ROWS:
        low, high, unit = bounds[name]
        limit = " to ".join(filter(None, (f"at least {number(low)}" if low is not None else "",
                                           f"at most {number(high)}" if high is not None else "")))
        corners = found.get(name)
        if not corners:
            body.append([parameter, limit, "", "not measured", "", unit, source])
            continue
        everything = [value for series in corners.values() for value in series]
        typical = statistics.median(corners["tt"]) if "tt" in corners else None
        body.append([parameter, limit, number(min(everything)), number(typical), number(max(everything)), unit, source])
    return table(["Parameter", "Limit", "Min", "Typ", "Max", "Unit", "Source"], body, (40, 14, 9, 9, 9, 6, 6))


def per_corner(run, bench, names, log="run.log"):
    """{corner: {name: [values]}} from one bench's logs at the five corners."""
    result = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / bench / corner / log
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        found = figures(path)
        if missing := [name for name in names if name not in found]:
            raise DatasheetError(f"{path} has no {', '.join(missing)}")
        result[corner] = found
    return result


def transitions(run):
    times = per_corner(run, "transitions", ["transition_ns"])
    energy = per_corner(run, "transitions", [f"energy_{key}_pj" for key in TRANSITIONS] + ["quiescent_uw", "power_uw"],
                        "post.log")
    body = []
    for corner in CORNERS:
        series = times[corner]["transition_ns"]
        if len(series) != len(TRANSITIONS):
            raise DatasheetError(f"transitions at {corner} printed {len(series)} times, not {len(TRANSITIONS)}")
        body.append([corner] + [f"{value:.2f}" for value in series])
    time_table = table(["Corner"] + [f"{key[0]}-{key[1]} (ns)" for key in TRANSITIONS], body)
    body = []
    for corner in CORNERS:
        found = energy[corner]
        body.append([corner] + [f"{found[f'energy_{key}_pj'][0]:.1f}" for key in TRANSITIONS]
                    + [f"{found['quiescent_uw'][0]:.3f}", f"{found['power_uw'][0]:.3f}"])
    energy_table = table(["Corner"] + [f"{key[0]}-{key[1]} (pJ)" for key in TRANSITIONS] + ["P_q (uW)", "P_N (uW)"],
                         body)
    return time_table, energy_table


def gate_drive(run):
    names = ["vgs_max_p5", "vgs_max_p4", "vgs_max_n1", "vgs_max_n0", "vgs_over_ns"]
    found = per_corner(run, "transitions", names)
    body = [[corner] + [f"{found[corner][name][0]:.3f}" for name in names] for corner in CORNERS]
    return table(["Corner", "P5 (V)", "P4 (V)", "N1 (V)", "N0 (V)", "Past 5.55 V (ns)"], body)


def model(run):
    """Every figure that the model bench printed, a column a corner."""
    found = per_corner(run, "model", ["energy_error_pct"], "command.log")
    names = []
    for corner in CORNERS:
        names.extend(name for name in found[corner] if name not in names)
    body = [[name] + [number(found[corner][name][0]) if name in found[corner] else "" for corner in CORNERS]
            for name in names]
    return table(["Figure"] + list(CORNERS), body)


def sequencer(run):
    body = []
    for bench in ("seq_bench", "seq_reset", "seq_flow"):
        folder = Path(run) / "spec" / bench
        logs = sorted(folder.glob("*/command.log"))
        if not logs:
            raise DatasheetError(f"{folder} holds no command.log")
        for name, series in figures(logs[0]).items():
            body.append([bench, name, number(series[0])])
    return table(["Bench", "Figure", "Value"], body)


def drawn_blocks(run):
    """Area, wiring and own rows of each drawn block, from the report of its configuration beside the run."""
    body = []
    for block in BLOCKS:
        path = Path(run).parent / block / "report.json"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing; run signoff on signoff/{block}.toml first")
        found = json.loads(path.read_text())["figures"]
        rows = sorted(name.removeprefix("spec.") for name in found if name.startswith("spec."))
        if not rows:
            raise DatasheetError(f"{path} holds no row")
        bounds = limits(Path("signoff") / f"{block}.toml")
        for index, row in enumerate(rows):
            low, high, unit = bounds[row]
            limit = f"at least {number(low)}" if low is not None else f"at most {number(high)}"
            area = number(found[f"{block}.area_um2"]) if index == 0 else ""
            wiring = number(found[f"{block}.wiring_fF"]) if index == 0 else ""
            body.append([block if index == 0 else "", area, wiring, row, limit, number(found[f"spec.{row}"]), unit])
    return table(["Cell", "Area (um2)", "Wiring (fF)", "Row", "Limit", "Worst", "Unit"], body)


def write(run, config, label, output):
    time_table, energy_table = transitions(run)
    lines = [
        f".. generated by python/coupledpulser/datasheet.py from {label}; do not edit",
        "",
        "Summary",
        "~~~~~~~",
        "",
        f"Every figure in these tables is from {label}. Min and max span the five corners (and the mismatch samples"
        " where the row has them). Typ is the typical corner, the median of its samples where it has them. Source:",
        "",
    ]
    lines += [f"- {key}: {text}" for key, text in SOURCES]
    lines += [""] + characteristics(run, config)
    lines += ["Transition times", "~~~~~~~~~~~~~~~~", ""] + time_table
    lines += ["Energy per transition", "~~~~~~~~~~~~~~~~~~~~~", "",
              "Energy is the sum over vdd5, v4, v1 and vdd18 of V times integrated current, less the awake quiescent"
              " power P_q over the same window, so transitions that return charge to v4 or v1 show negative energy."
              " P_N is the macro power of the N sequence in 100 us. Source E.", ""] + energy_table
    lines += ["Peak gate drive", "~~~~~~~~~~~~~~~", "",
              "Peak gate-source voltage of each switch, from its outer terminal, and the time that any switch spends"
              " above 5.55 V. Source E.", ""] + gate_drive(run)
    lines += ["Model fit", "~~~~~~~~~", "", "Fitted parameters and energies printed by the model bench. Source M.",
              ""] + model(run)
    lines += ["Sequencer", "~~~~~~~~~", "", "Figures printed by the sequencer's bench, reset test and flow. Sources R"
              " and F.", ""] + sequencer(run)
    lines += ["Drawn blocks", "~~~~~~~~~~~~", "",
              "Area and extracted wiring capacitance of each cell, and the worst figure of each row of its own"
              " configuration, which simulates that cell alone as extracted.", ""] + drawn_blocks(run)
    Path(output).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet tables from a signoff run")
    parser.add_argument("run", help="signoff's run folder, for example build/signoff/coupledpulser")
    parser.add_argument("output")
    parser.add_argument("--config", default="signoff/coupledpulser.toml")
    parser.add_argument("--label", required=True, help="the run that made the figures, as the datasheet names it")
    options = parser.parse_args(argv)
    try:
        write(options.run, options.config, options.label, options.output)
    except (DatasheetError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
