"""Per-transition energy and macro power from a transitions rawfile.

Each transition's energy is the sum over the rails of V times integrated current, less the awake quiescent power
over the same window (Integrated Differential Three-Level High-Voltage Pulser Output Stage for CMUTs, Section III.A,
equations 3 to 5).
"""

import argparse
import sys

import numpy as np

from coupledpulser import rawfile

TRANSITIONS = ("34", "45", "35", "43", "54", "53")
PATTERN = (2, 1, 0, 1, 0, 1)
PERIOD = 100e-6
RAILS = ("vdd5", "v4", "v1", "vdd18")
LEAD = 10e-9
SETTLED = 20e-9


class MeasurementError(ValueError):
    pass


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], interpolating at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def crossings(time, signal, level, merge=1e-9):
    """Times at which signal crosses level in either direction; crossings closer than merge count once."""
    above = signal > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1, s0, s1 = time[index], time[index + 1], signal[index], signal[index + 1]
        moment = t0 + (level - s0) * (t1 - t0) / (s1 - s0)
        if not found or moment - found[-1] > merge:
            found.append(moment)
    return found


def rail_power(plot):
    """Instantaneous power into the macro, summed over its rails."""
    total = np.zeros_like(plot["time"])
    for rail in RAILS:
        total += plot[f"v({rail})"] * _current(plot, rail)
    return total


def _current(plot, rail):
    for name in (f"i(vi_{rail})", f"vi_{rail}#branch"):
        if name in plot.vectors:
            return plot.vectors[name]
    raise MeasurementError(f"the rawfile has no current of rail {rail} (i(vi_{rail}))")


def level_at(plot, moment, rail):
    """The differential level, as 3, 4 or 5, in the SETTLED window that ends at moment."""
    time = plot["time"]
    span = SETTLED
    differential = plot["v(outa)"] - plot["v(outb)"]
    ratio = integral(time, differential, moment - span, moment) / integral(time, rail, moment - span, moment)
    levels = {3: 0.6, 4: 0.8, 5: 1.0}
    level, share = min(levels.items(), key=lambda item: abs(item[1] - ratio))
    if abs(share - ratio) > 0.05:
        raise MeasurementError(f"the output before {moment * 1e9:.1f} ns sits at {ratio:.3f} of vdd5, on no level")
    return level


def command_edges(plot):
    """Moments of the sel_a and sel_b edges, merged where both sides move together."""
    time = plot["time"]
    threshold = float(np.max(plot["v(vdd18)"])) / 2
    edges = sorted(crossings(time, plot["v(sel_a)"], threshold) + crossings(time, plot["v(sel_b)"], threshold))
    return [moment for index, moment in enumerate(edges) if index == 0 or moment - edges[index - 1] > 1e-9]


def transition_energies(plot):
    """{"34": joules, ...} for every transition in the run, and the quiescent power in watts."""
    time = plot["time"]
    edges = command_edges(plot)
    if not edges:
        raise MeasurementError("the run has no command edge")
    power = rail_power(plot)
    rail = plot["v(vdd5)"]
    quiet_start = edges[0] - LEAD - 10 * SETTLED
    quiescent = integral(time, power, quiet_start, edges[0] - LEAD) / (10 * SETTLED)
    ends = [moment - LEAD for moment in edges[1:]] + [float(time[-1])]
    energies = {}
    for moment, stop in zip(edges, ends):
        before = level_at(plot, moment, rail)
        after = level_at(plot, stop, rail)
        if before == after:
            raise MeasurementError(f"the edge at {moment * 1e9:.1f} ns leaves the output at level {before}")
        start = moment - LEAD
        energy = integral(time, power, start, stop) - quiescent * (stop - start)
        energies.setdefault(f"{before}{after}", []).append(energy)
    return {key: float(np.mean(values)) for key, values in energies.items()}, quiescent


def macro_power(energies, quiescent, counts=PATTERN, period=PERIOD):
    """Power of a period with counts[j] transitions of kind TRANSITIONS[j], plus the quiescent power."""
    needed = [key for key, count in zip(TRANSITIONS, counts) if count]
    if missing := [key for key in needed if key not in energies]:
        raise MeasurementError(f"no energy for transition {', '.join(missing)}")
    return sum(count * energies[key] for key, count in zip(TRANSITIONS, counts) if count) / period + quiescent


def main(argv=None):
    parser = argparse.ArgumentParser(description="per-transition energy and macro power from a transitions rawfile")
    parser.add_argument("rawfile")
    parser.add_argument("--period", type=float, default=PERIOD)
    parser.add_argument("--counts", default=",".join(map(str, PATTERN)), help="transitions 3-4,4-5,3-5,4-3,5-4,5-3 a period")
    options = parser.parse_args(argv)
    try:
        counts = [int(word) for word in options.counts.split(",")]
        if len(counts) != len(TRANSITIONS):
            raise MeasurementError(f"--counts needs {len(TRANSITIONS)} numbers")
        plot = rawfile.read(options.rawfile)
        energies, quiescent = transition_energies(plot)
        power = macro_power(energies, quiescent, counts, options.period)
    except (rawfile.RawFileError, MeasurementError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"Error: energy measurement failed: {error}")
        return 1
    for key in TRANSITIONS:
        if key in energies:
            print(f"energy_{key}_pj = {energies[key] * 1e12:.4f}")
    print(f"quiescent_uw = {quiescent * 1e6:.5f}")
    print(f"power_uw = {power * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
