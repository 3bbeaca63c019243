"""Datasheet plots from bench rawfiles.

Curves are labelled by the folder that signoff ran them in (the corner, with the swept parameter if any).
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from coupledpulser import energy, rawfile

NETLIST = "extracted stage"
COLORS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_cold": "tab:cyan", "ff_hot": "tab:red"}
NAMES = {"34": "3 to 4", "45": "4 to 5", "35": "3 to 5", "43": "4 to 3", "54": "5 to 4", "53": "5 to 3"}


def label(raw):
    corner, _, order = Path(raw).parent.name.partition("_ramp_order_")
    return f"{corner}, ramp_order {float(order):g}" if order else corner


def corner_color(name):
    return COLORS.get(name.split(",")[0], "tab:gray")


def burst(raws, png, netlist=NETLIST):
    (raw,) = raws
    plot = rawfile.read(raw)
    time = plot["time"] * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.2), height_ratios=(3, 1))
    top.plot(time, plot["v(outa)"] - plot["v(outb)"], color="k", label="outa - outb")
    top.plot(time, plot["v(outa)"], color="tab:red", lw=0.8, label="outa")
    top.plot(time, plot["v(outb)"], color="tab:blue", lw=0.8, label="outb")
    top.set_ylabel("V")
    top.legend(loc="center right", fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(time, plot["v(sel_a)"], color="tab:red", lw=0.8, label="sel_a")
    bottom.plot(time, plot["v(sel_b)"], color="tab:blue", lw=0.8, label="sel_b")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="center right", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)


def transitions(raws, png, netlist=NETLIST):
    before, after = 3e-9, 17e-9
    runs = [(label(raw), rawfile.read(raw)) for raw in raws]
    first = runs[0][1]
    edges = energy.command_edges(first)
    ends = [moment - energy.LEAD for moment in edges] + [float(first["time"][-1])]
    levels = [energy.level_at(first, moment, first["v(vdd5)"]) for moment in ends]
    figure, axes = plt.subplots(2, 3, figsize=(8, 4.6), sharey=True)
    for index, (panel, moment) in enumerate(zip(axes.flat, edges)):
        for name, plot in runs:
            time = plot["time"]
            window = (time > moment - before) & (time < moment + after)
            differential = plot["v(outa)"] - plot["v(outb)"]
            panel.plot((time[window] - moment) * 1e9, differential[window], color=corner_color(name), lw=1,
                       label=name)
        panel.set_title(f"{levels[index]} to {levels[index + 1]}", fontsize=9)
        panel.grid(alpha=0.3)
        panel.tick_params(labelsize=8)
    for panel in axes[1]:
        panel.set_xlabel("ns after the command", fontsize=8)
    for panel in axes[:, 0]:
        panel.set_ylabel("outa - outb (V)", fontsize=8)
    axes[0, 0].legend(fontsize=7, loc="lower right")
    figure.suptitle(f"transitions bench, {netlist}, {', '.join(name for name, _ in runs)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def energies(raws, png, netlist=NETLIST):
    table = {}
    for raw in raws:
        found, quiescent = energy.transition_energies(rawfile.read(raw))
        table[label(raw)] = (found, quiescent)
        figures = ", ".join(f"{key} {found[key] * 1e12:.3f}" for key in energy.TRANSITIONS if key in found)
        print(f"{label(raw)}: energy pJ {figures}; quiescent {quiescent * 1e6:.4f} uW")
    figure, axis = plt.subplots(figsize=(7, 3.6))
    width = 0.8 / len(table)
    positions = np.arange(len(energy.TRANSITIONS))
    for index, (name, (found, quiescent)) in enumerate(table.items()):
        heights = [found.get(key, np.nan) * 1e12 for key in energy.TRANSITIONS]
        axis.bar(positions + (index - (len(table) - 1) / 2) * width, heights, width, color=corner_color(name),
                 label=f"{name} ({quiescent * 1e6:.2f} uW quiescent)")
    axis.set_xticks(positions, [NAMES[key] for key in energy.TRANSITIONS])
    axis.axhline(0, color="k", lw=0.6)
    axis.set_ylabel("energy from the rails (pJ)")
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"energy per transition, transitions bench, {netlist}\n"
                   "a negative energy is returned to the rails", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def wake(raws, png, netlist=NETLIST):
    (raw,) = raws
    plot = rawfile.read(raw)
    time = plot["time"]
    differential = plot["v(outa)"] - plot["v(outb)"]
    rail = plot["v(vdd5)"]
    logic = float(np.max(plot["v(vdd18)"]))
    release = energy.crossings(time, plot["v(pd)"], logic / 2)[-1]
    target = 0.8 * rail[-1] + 0.9 * 0.2 * rail[-1]
    edge = next(moment for moment in energy.crossings(time, differential, target) if moment > release)
    print(f"{label(raw)}: pd release to 90% of the first edge {(edge - release) * 1e9:.2f} ns")

    figure, (whole, zoom) = plt.subplots(1, 2, figsize=(8, 3.6), width_ratios=(2, 1))
    for axis, scale, start, stop in ((whole, 1e6, time[0], time[-1]), (zoom, 1e9, release - 10e-9, edge + 30e-9)):
        window = (time >= start) & (time <= stop)
        axis.plot(time[window] * scale, differential[window], color="k", lw=1, label="outa - outb")
        axis.plot(time[window] * scale, 0.8 * rail[window], color="tab:green", lw=0.8, ls="--", label="0.8 vdd5")
        axis.plot(time[window] * scale, plot["v(pd)"][window], color="tab:purple", lw=0.8, label="pd")
        axis.plot(time[window] * scale, plot["v(sel_a)"][window], color="tab:red", lw=0.8, label="sel_a")
        axis.grid(alpha=0.3)
        axis.set_ylabel("V")
    whole.set_xlabel("time (us)")
    zoom.set_xlabel("time (ns)")
    zoom.axvline(release * 1e9, color="tab:purple", lw=0.6)
    zoom.axvline(edge * 1e9, color="k", lw=0.6)
    zoom.set_title(f"release to 90%: {(edge - release) * 1e9:.1f} ns", fontsize=9)
    whole.legend(fontsize=7, loc="center left")
    figure.suptitle(f"wake bench, {netlist}, {label(raw)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


def ramp(raws, png, netlist=NETLIST):
    (raw,) = raws
    plot = rawfile.read(raw)
    time = plot["time"] * 1e6
    differential = plot["v(outa)"] - plot["v(outb)"]
    rail = plot["v(vdd5)"]
    up = rail > 3
    error = np.where(up, (differential - 0.8 * rail) * 1e3, np.nan)
    print(f"{label(raw)}: largest hold error with the 5 V rail above 3 V {np.nanmax(np.abs(error)):.3f} mV")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.4), height_ratios=(3, 2))
    top.plot(time, rail, color="tab:red", lw=0.8, label="vdd5")
    top.plot(time, plot["v(vdd18)"], color="tab:blue", lw=0.8, label="vdd18")
    top.plot(time, differential, color="k", lw=1, label="outa - outb")
    top.plot(time, 0.8 * rail, color="tab:green", lw=0.8, ls="--", label="0.8 vdd5")
    top.set_ylabel("V")
    top.grid(alpha=0.3)
    top.legend(fontsize=7, loc="upper right")
    bottom.plot(time, error, color="k", lw=0.8)
    bottom.set_ylabel("held error (mV)\nvdd5 above 3 V", fontsize=8)
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"ramps bench, {netlist}, {label(raw)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(png, dpi=100)


KINDS = {"burst": burst, "transitions": transitions, "energy": energies, "wake": wake, "ramp": ramp}


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("rawfile", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--netlist", default=NETLIST, help="what was simulated, for the title")
    options = parser.parse_args(argv)
    single = ("burst", "wake", "ramp")
    if options.kind in single and len(options.rawfile) != 1:
        parser.error(f"{options.kind} takes one rawfile")
    try:
        KINDS[options.kind](options.rawfile, options.png, options.netlist)
    except (rawfile.RawFileError, energy.MeasurementError, StopIteration, IndexError) as error:
        print(f"error: {options.kind} plot not made: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
