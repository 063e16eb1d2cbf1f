#!/usr/bin/env python3
"""Read phase scan"""

import argparse
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import lane, measure, spicerun  # noqa: E402
from channel import rlgc  # noqa: E402

READ_NAMES = ["time", *lane.READ_PROBES]


def run(folder, jobs):
    """Run the read burst at every phase with the other codes of the first cut."""
    corner, _, header, cells, vdd = lane.corner_settings()
    codes = lane.check_codes(dict({"leg_en": 31, "odt_leg_en": 31}, **lane.first_cut_codes()))
    pending = []
    for phase in range(8):
        place = folder / f"phase{phase}"
        place.mkdir(parents=True, exist_ok=True)
        channel_file = (place / "channel.spice").resolve()
        rlgc.write_netlist(channel_file)
        (place / "deck.spice").write_text(lane.read_deck(vdd, header, cells, dict(codes, phase=phase), channel_file))
        (place / ".spiceinit").write_text(spicerun.SPICEINIT)
        pending.append(place)

    # keep at most jobs runs going
    running = []
    while pending or running:
        while pending and len(running) < jobs:
            place = pending.pop(0)
            print(f"scan: starting {place.name}", flush=True)
            running.append((place, subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=place,
                                                    stdout=open(place / "ngspice.log", "w"), stderr=subprocess.STDOUT)))
        place, process = running.pop(0)
        if process.wait() != 0:
            raise RuntimeError(f"ngspice failed in {place}")


def figures(folder, vdd):
    """Errors, eye height and width at every phase."""
    rows = []
    for phase in range(8):
        waves = measure.read_columns(folder / f"phase{phase}" / "waves.txt", READ_NAMES)
        result = lane.read_figures(waves, vdd)
        rows.append((phase, result["errors"], result["height"] * 1e3, result["width"]))
        print(f"scan: phase {phase} errors {result['errors']} height {result['height'] * 1e3:.1f} mV width {result['width']:.3f} UI", flush=True)
    return rows


def plot(rows, path, title):
    """Eye height and width against phase."""
    figure, left = plt.subplots(figsize=(5, 3.2), dpi=90)
    phases = [row[0] for row in rows]
    left.bar([phase - 0.2 for phase in phases], [max(row[2], 0) for row in rows], width=0.4, color="tab:blue", label="height (mV)")
    left.set_xlabel("phase index (45 degrees each)")
    left.set_ylabel("eye height with h1 (mV)")
    right = left.twinx()
    right.bar([phase + 0.2 for phase in phases], [row[3] for row in rows], width=0.4, color="tab:orange", label="width (UI)")
    right.set_ylabel("eye width (UI)")
    for phase, errors, _, _ in rows:
        if errors:
            left.annotate(f"{errors} errors", (phase, 5), ha="center", fontsize=7, rotation=90, va="bottom")
    left.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"scan: wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Read eye at every phase of the DLL")
    parser.add_argument("--folder", default=str(ROOT / "build/runs/phase_scan"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot-only", action="store_true", help="analyse the runs already in the folder")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    corner, _, _, _, vdd = lane.corner_settings()
    codes = lane.first_cut_codes()
    if not arguments.plot_only:
        run(folder, arguments.jobs)
    rows = figures(folder, vdd)
    plot(rows, ROOT / "doc" / f"phase_scan_{corner}.png", f"read eye against phase, {corner}, schematic lane, trim {codes['trim']}")


if __name__ == "__main__":
    main()
