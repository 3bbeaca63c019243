"""Synthetic transitions runs with known energies, written as ngspice rawfiles for the measurement tests."""

import numpy as np

STEP = 0.1e-9
HOLD = 400e-9
VDD5 = 5.0
VDD18 = 1.8
LEVEL_SEL = {5: (1, 0), 4: (0, 0), 3: (0, 1)}


def write(path, vectors, binary=True, points=None):
    """An ngspice-style rawfile of real vectors; points overrides the count in the header."""
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    count = len(table) if points is None else points
    lines = ["Title: synthetic case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    with open(path, "wb") as stream:
        if binary:
            stream.write(("\n".join(lines) + "\nBinary:\n").encode())
            stream.write(table.astype("<f8").tobytes())
        else:
            stream.write(("\n".join(lines) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                stream.write((f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n\n").encode())


def transitions_run(levels, charges, quiescent_amps=1e-7, rail_v4_share=0.0):
    """A run through levels, each held HOLD, with a triangular vdd5 current pulse of charges[before+after] coulombs
    (5 ns wide, starting 1 ns after the command) at each edge, and a constant quiescent current on vdd5.
    rail_v4_share of each pulse's charge is returned into the v4 rail (a negative current there)."""
    count = int(round(HOLD * len(levels) / STEP)) + 1
    time = np.arange(count) * STEP
    vdd5 = np.full(count, VDD5)
    v4 = np.full(count, 0.8 * VDD5)
    v1 = np.full(count, 0.2 * VDD5)
    vdd18 = np.full(count, VDD18)
    i5 = np.full(count, quiescent_amps)
    i4 = np.zeros(count)
    sel_a = np.zeros(count)
    sel_b = np.zeros(count)
    outa = np.zeros(count)
    outb = np.zeros(count)
    energies = {}
    for index, level in enumerate(levels):
        start = index * HOLD
        hold = (time >= start) & (time < start + HOLD) if index < len(levels) - 1 else time >= start
        sel_a[hold], sel_b[hold] = (VDD18 * bit for bit in LEVEL_SEL[level])
        outa[hold] = VDD5 if level == 5 else 0.8 * VDD5
        outb[hold] = 0.2 * VDD5 if level == 3 else 0.0
        if index:
            key = f"{levels[index - 1]}{level}"
            pulse = _triangle(time, start + 1e-9, 5e-9, charges[key])
            i5 += pulse
            i4 -= rail_v4_share * pulse
            energies[key] = charges[key] * VDD5 - rail_v4_share * charges[key] * 0.8 * VDD5
    vectors = {"time": time, "v(vdd5)": vdd5, "v(v4)": v4, "v(v1)": v1, "v(vdd18)": vdd18, "i(vi_vdd5)": i5,
               "i(vi_v4)": i4, "i(vi_v1)": np.zeros(count), "i(vi_vdd18)": np.zeros(count), "v(sel_a)": sel_a,
               "v(sel_b)": sel_b, "v(outa)": outa, "v(outb)": outb}
    return vectors, energies


def _triangle(time, start, width, charge):
    peak = 2 * charge / width
    rising = np.clip((time - start) / (width / 2), 0, None)
    shape = np.where(time < start + width / 2, rising, np.clip(2 - rising, 0, None))
    return peak * np.where((time >= start) & (time <= start + width), shape, 0)
