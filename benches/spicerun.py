#!/usr/bin/env python3
"""Block bench runner"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "typical": {"process": "tt", "vdd": 1.8, "temp": 27, "passives": "typical"},
    "slow": {"process": "ss", "vdd": 1.71, "temp": 105, "passives": "high"},
    "fast": {"process": "ff", "vdd": 1.89, "temp": -40, "passives": "low"},
    # crossed corners, outside CI
    "slow_cold": {"process": "ss", "vdd": 1.71, "temp": -40, "passives": "high"},
    "fast_hot": {"process": "ff", "vdd": 1.71, "temp": 105, "passives": "low"},
    "slow_lowrc": {"process": "ss", "vdd": 1.71, "temp": 105, "passives": "low"},
    "fast_highrc": {"process": "ff", "vdd": 1.89, "temp": -40, "passives": "high"},
}


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FATAL = re.compile(r"(?m)^(Error|ERROR|Fatal).*|Timestep too small|simulation\(s\) aborted")


def section(name):
    """Cards of one section of the kit's combined library, with absolute paths."""
    text = LIBRARY.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in body.split("\n"):
        words = line.split()
        if line.startswith(".include"):
            lines.append(f".include {LIBRARY.parent / words[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(corner):
    """Model cards, temperature and supply for one corner."""
    setting = CORNERS[corner]
    lines = section(setting["process"])
    if setting["passives"] != "typical":
        level = setting["passives"]
        lines = [line.replace("res_nom", f"res_{level}").replace("cap_nom", f"cap_{level}")
                 .replace("res_typical__cap_typical", f"res_{level}__cap_{level}") for line in lines]
    lines += [f".temp {setting['temp']}", f".param vdd={setting['vdd']}"]
    return "\n".join(lines) + "\n"


def prepare(deck, corner, folder, params=()):
    """Write the deck with the corner's header after its title line, in its own run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    text = Path(deck).read_text().replace("$ROOT", str(ROOT))
    title, _, body = text.partition("\n")
    extra = "".join(f".param {name}={value}\n" for name, value in params)
    (folder / "deck.spice").write_text(f"{title}\n.include header.spice\n{extra}{body}")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder / "deck.spice"


def by_hand(corner, folder):
    """Header, cells and supply of a run by hand at one corner, written into its folder."""
    folder.mkdir(parents=True, exist_ok=True)
    header_file = folder / "header.spice"
    header_file.write_text(header(corner))
    cells = folder / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in sorted(ROOT.glob("circuits/*/*.spice"))))
    (folder / ".spiceinit").write_text(SPICEINIT)
    return header_file, cells, CORNERS[corner]["vdd"]


def start(folder, text):
    """Start ngspice on one deck in its own folder; return the process and its open log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.spice").write_text(text)
    (folder / "waves.txt").unlink(missing_ok=True)
    log = open(folder / "ngspice.log", "w")
    return subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def run(deck, corner="typical", folder=None, params=()):
    """Run one deck at one corner and return its log."""
    folder = Path(folder or ROOT / "build/runs" / f"{Path(deck).stem}_{corner}")
    path = prepare(deck, corner, folder, params)
    print(f"running {Path(deck).name} at {corner} in {folder}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    fatal = FATAL.search(log)
    if done.returncode != 0 or fatal:
        raise RuntimeError(f"ngspice failed on {deck} at {corner}: {fatal[0] if fatal else done.returncode}; see {folder}/run.log")
    return log


def main():
    parser = argparse.ArgumentParser(description="Run a block bench at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="typical", choices=sorted(CORNERS))
    parser.add_argument("--dir", help="run folder (default build/runs/DECK_CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    arguments = parser.parse_args()
    params = [item.split("=", 1) for item in arguments.param]
    try:
        log = run(arguments.deck, arguments.corner, arguments.dir, params)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1
    for line in log.split("\n"):
        if re.match(r"^\s*\w+\s*=\s*\S", line) and "analysis" not in line.lower():
            print(line.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
