"""Datasheet plots from bench rawfiles."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from coupledpulser import rawfile


def burst(raw, png):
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("kind", choices=["burst"])
    parser.add_argument("rawfile")
    parser.add_argument("png")
    options = parser.parse_args(argv)
    {"burst": burst}[options.kind](options.rawfile, options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
