#!/usr/bin/env python3
"""Lane eye plots"""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 500e-12


def fold(t, v, first, count, span=2):
    """Traces of span UI each, starting half a UI ahead of every bit instant."""
    traces = []
    grid = np.linspace(-span / 2 * UI, span / 2 * UI, 200)
    for index in range(count):
        centre = first + index * UI
        if centre - span / 2 * UI < t[0] or centre + span / 2 * UI > t[-1]:
            continue
        traces.append(np.interp(centre + grid, t, v))
    return grid, traces


def eye(axes, t, v, first, count, title, marks=()):
    """Draw one eye diagram around the sampling instant."""
    grid, traces = fold(t, v, first, count)
    for trace in traces:
        axes.plot(grid * 1e12, trace, color="tab:blue", linewidth=0.4, alpha=0.35)
    for level in marks:
        axes.axhline(level, color="tab:red", linewidth=0.6, linestyle="--")
    axes.axvline(0, color="black", linewidth=0.6)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("volts")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)


def eyes(write_waves, read_waves, write, read, vdd, folder, corner="typical"):
    """Write the read eye at the slicer input and the write eye at the DRAM pad."""
    if read.get("instants") is not None:
        t = read_waves["time"]
        figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
        vref, h1 = read["vref"], read["h1"]
        eye(axes, t, read_waves["v(dq_core)"], read["instants"][0], 127,
            f"read eye at the slicer input, {corner}, schematic lane", marks=(vref - h1, vref + h1))
        figure.tight_layout()
        figure.savefig(folder / f"read_eye_{corner}.png")
        plt.close(figure)
        print(f"plots: wrote {folder / f'read_eye_{corner}.png'}", flush=True)
    if write.get("first") is not None:
        t = write_waves["time"]
        figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
        eye(axes, t, write_waves["v(xdram.die)"], write["first"], 127,
            f"write eye at the DRAM pad, {corner}, schematic lane", marks=(0.75 * vdd,))
        figure.tight_layout()
        figure.savefig(folder / f"write_eye_{corner}.png")
        plt.close(figure)
        print(f"plots: wrote {folder / f'write_eye_{corner}.png'}", flush=True)
