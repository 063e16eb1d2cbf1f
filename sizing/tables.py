#!/usr/bin/env python3
"""Sizing tables"""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.spicerun import CORNERS, run  # noqa: E402

TABLES = ROOT / "build/tables"
RUNS = ROOT / "build/runs/sizing"
CORNER_NAMES = ("typical", "slow", "fast")
PARALLEL_RUNS = 2

GMID_DEVICES = (
    ("nfet_01v8", 1.0, (0.15, 0.18, 0.25, 0.5, 1.0)),
    ("pfet_01v8", 1.0, (0.15, 0.18, 0.25, 0.5, 1.0)),
    ("nfet_01v8_lvt", 1.0, (0.15, 0.5)),
    ("nfet_01v8", 4.0, (0.15, 0.5)),
    ("pfet_01v8", 4.0, (0.15, 0.5)),
)
GMID_STEP = 0.02
GMID_TARGETS = (8, 11, 14)
WIDE = 4.0
MODEL_QUANTITIES = ("id", "gm", "gds", "cgg", "vdsat")

INVERTER_WIDTHS = (0.42, 0.84, 1.68, 4.0)
INVERTER_FANOUTS = (1, 2, 4)
INVERTER_LOADS = (5, 10, 20, 50)
NAND_WIDTHS = (0.84, 1.68, 3.36)
GATE_LOADS = (5, 10, 20)
TGATE_WIDTHS = (0.42, 0.84, 1.68)
LOGIC_EDGES = (0.1e-9, 2.6e-9)
LOGIC_STOP = 5e-9
LOGIC_STEP = 2e-12
RAMP_TIME = 60e-12
MINIMUM_WIDTH = 0.42

STARVED_INVERTER = {"wn": 2.0, "wp": 4.0, "l": 0.15}
STARVED_SOURCE = {"wn": 8.0, "wp": 24.0, "l": 0.25}
STARVED_CURRENTS = (5, 7, 10, 15, 20, 30, 40, 60, 80, 120, 160, 200, 280, 400, 560)
STARVED_LOADS = (10, 20, 40)
STARVED_EDGES = (1e-9, 61e-9)
STARVED_STOP = 121e-9
STARVED_STEP = 100e-12
STARVED_TARGET = 125e-12

RON_STEP = 0.01

TRUNCATION = ["* Tighten the truncation error, because the default trtol let delays run 2 to 4 % long",
              "* against a 1 ps step at no saving in run time.",
              ".options trtol=1"]


# Measurement

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by vector name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no simulation output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path} holds no data")
    header = [normalise(name) for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path} has a garbled row: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path} rows do not match its header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} contains non-finite values")
    columns = {}
    for name in names:
        key = normalise(name)
        if key not in header:
            raise KeyError(f"{path} has no vector {name}")
        columns[name] = data[:, header.index(key)]
    columns["scale"] = data[:, 0]
    return columns


def normalise(name):
    """Vector name without v() and in lower case, as ngspice prints it either way."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def gmid_table(vgs, current, gm, gds, cgg, vdsat=None, width=1.0):
    """gm/ID columns from one gate sweep, in magnitudes so that PMOS data can go in as simulated."""
    vgs, current, gm, gds, cgg = (np.abs(np.asarray(item, dtype=float)) for item in (vgs, current, gm, gds, cgg))
    length = len(vgs)
    arrays = [current, gm, gds, cgg] + ([] if vdsat is None else [np.asarray(vdsat, dtype=float)])
    if length < 5 or any(len(item) != length for item in arrays):
        raise ValueError("gate sweep is too short or its vectors differ in length")
    if not all(np.all(np.isfinite(item)) for item in arrays + [vgs]):
        raise ValueError("gate sweep contains non-finite values")
    if np.any(np.diff(vgs) <= 0):
        raise ValueError("gate voltage is not increasing")
    if current.max() <= 0 or np.any(cgg <= 0) or np.any(gds <= 0):
        raise ValueError("gate sweep has no current or a non-positive capacitance or conductance")

    # Check gm against the slope of ln(id) where the channel conducts
    window = current > 1e-6 * current.max()
    window[[0, -1]] = False
    if window.sum() < 3:
        raise ValueError("gate sweep never turns the device on")
    slope = np.gradient(np.log(np.maximum(current, 1e-30)), vgs)
    ratio = gm[window] / current[window] / slope[window]
    if np.median(np.abs(ratio - 1)) > 0.1:
        raise ValueError(f"gm disagrees with d ln(id)/dvgs (median ratio {np.median(ratio):.3g})")

    table = {
        "vgs": vgs,
        "id_per_um": current / width,
        "gm_over_id": gm / np.maximum(current, 1e-30),
        "gm_over_gds": gm / gds,
        "ft": gm / (2 * math.pi * cgg),
    }
    if vdsat is not None:
        table["vdsat"] = np.abs(np.asarray(vdsat, dtype=float))
    return table


def crossings(time, wave, level, direction):
    """Times at which wave crosses level in direction (+1 rising, -1 falling), linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if len(time) != len(wave) or len(time) < 2:
        raise ValueError("waveform and time differ in length or are empty")
    if direction not in (1, -1):
        raise ValueError("direction must be +1 or -1")
    above = wave > level if direction == 1 else wave < level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[hits]) / (wave[hits + 1] - wave[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def crossing(time, wave, level, direction, start=0.0):
    """First crossing of level in direction after start."""
    times = crossings(time, wave, level, direction)
    times = times[times > start]
    if len(times) == 0:
        raise ValueError(f"no {'rising' if direction == 1 else 'falling'} crossing of {level:.4g} after {start:.4g} s")
    return times[0]


def edge(time, wave, vdd, direction, start=0.0):
    """Middle time and 20-80 % transition time of the first edge whose midpoint follows start."""
    first, last = (0.2, 0.8) if direction == 1 else (0.8, 0.2)
    middle = crossing(time, wave, 0.5 * vdd, direction, start)

    # Find the edge's own start before its midpoint, which can precede the launching input
    begins = crossings(time, wave, first * vdd, direction)
    begins = begins[begins <= middle]
    if len(begins) == 0:
        raise ValueError("edge has no start before its midpoint")
    end = crossing(time, wave, last * vdd, direction, middle)
    return middle, end - begins[-1]


def stage_delay(time, vin, vout, vdd, in_direction, out_direction, start=0.0):
    """Delay from the input's 50 % crossing to the output's, and the output slew."""
    launch = crossing(time, vin, 0.5 * vdd, in_direction, start)
    arrival, slew = edge(time, vout, vdd, out_direction, launch)
    return arrival - launch, slew


def interpolate_log(x, y, target):
    """x at which the monotonic y reaches target, interpolated in log-log."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    order = np.argsort(y)
    if not y.min() <= target <= y.max():
        return float("nan")
    return float(np.exp(np.interp(math.log(target), np.log(y[order]), np.log(x[order]))))


# Netlists

def mos(name, drain, gate, source, bulk, kind, width, length):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def tag(value):
    return f"{value:g}".replace(".", "p")


def gmid_keys():
    return [(kind, width, length) for kind, width, lengths in GMID_DEVICES for length in lengths]


def device_name(kind, width, length):
    name = f"{kind.replace('_01v8', '').replace('_', '')}{tag(length)}"
    return name if width == 1 else f"{name}w{tag(width)}"


def model_vector(key, quantity):
    kind = key[0]
    return f"@m.x{device_name(*key)}.msky130_fd_pr__{kind}[{quantity}]"


def table_name(key, corner):
    kind, width, length = key
    size = f"L={length:g}" if width == 1 else f"W={width:g} L={length:g}"
    return f"gmid {kind} {size} {corner}"


def wrdata_lines(filename, vectors, chunk=12):
    """wrdata commands in chunks, because ngspice truncates very long control lines."""
    lines = []
    for i in range(0, len(vectors), chunk):
        lines.append(f"wrdata {filename}_{i // chunk}.txt {' '.join(vectors[i:i + chunk])}")
    return lines


def gmid_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    lines = ["gm/ID sweeps", "vg gate 0 0", f"vdn drain_n 0 {vdd / 2:g}",
             "* PMOS source and bulk ride on the sweep with the gate grounded, so VGS = -vg",
             f"vdp gate drain_p {vdd / 2:g}"]
    saves = []
    for key in gmid_keys():
        kind, width, length = key
        if kind.startswith("p"):
            lines.append(mos(device_name(*key), "drain_p", "0", "gate", "gate", kind, width, length))
        else:
            lines.append(mos(device_name(*key), "drain_n", "gate", "0", "0", kind, width, length))
        saves += [model_vector(key, quantity) for quantity in MODEL_QUANTITIES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"save {' '.join(saves[i:i + 10])}" for i in range(0, len(saves), 10)]
    lines.append(f"dc vg 0 {vdd:g} {GMID_STEP:g}")
    for key in gmid_keys():
        vectors = [model_vector(key, quantity) for quantity in MODEL_QUANTITIES]
        lines.append(f"wrdata gmid_{device_name(*key)}.txt {' '.join(vectors)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_cell(name, wn, wp, length=0.15):
    return [f".subckt {name} a y vdd vss",
            mos("n", "y", "a", "vss", "vss", "nfet_01v8", wn, length),
            mos("p", "y", "a", "vdd", "vdd", "pfet_01v8", wp, length),
            ".ends"]


def logic_entries():
    """Every logic-gate entry in table order, with the shared input node it is measured from."""
    entries = []
    for wn in INVERTER_WIDTHS:
        loads = [("fanout", n) for n in INVERTER_FANOUTS] + [("cload", c) for c in INVERTER_LOADS]
        for load_kind, load in loads:
            name = f"inv{tag(wn)}_{'fo' if load_kind == 'fanout' else 'c'}{load}"
            entries.append({"kind": "inv", "name": name, "wn": wn, "load_kind": load_kind, "load": load,
                            "input": "a", "node": f"in_inv{tag(wn)}"})
    for wn in NAND_WIDTHS:
        for switching in ("a", "b"):
            for load in GATE_LOADS:
                entries.append({"kind": "nand2", "name": f"nand{tag(wn)}{switching}_c{load}", "wn": wn,
                                "load_kind": "cload", "load": load, "input": switching, "node": f"in_nand{tag(wn)}"})
    for wn in TGATE_WIDTHS:
        for load in GATE_LOADS:
            name = f"tg{tag(wn)}_c{load}"
            entries.append({"kind": "tgate", "name": name, "wn": wn, "load_kind": "cload", "load": load,
                            "input": "a", "node": f"in_{name}"})
    return entries


def logic_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    rise, fall = LOGIC_EDGES
    entries = logic_entries()
    lines = ["logic gate delays", f"vsupply vdd 0 {vdd:g}",
             f"vramp ramp 0 pwl(0 0 {rise:g} 0 {rise + RAMP_TIME:g} {vdd:g} {fall:g} {vdd:g} {fall + RAMP_TIME:g} 0)"]

    # Cells
    for wn in sorted(set(INVERTER_WIDTHS + TGATE_WIDTHS)):
        lines += inverter_cell(f"inv{tag(wn)}", wn, 2 * wn)
    for wn in NAND_WIDTHS:
        lines += [f".subckt nand{tag(wn)} a b y vdd vss",
                  mos("na", "y", "a", "mid", "vss", "nfet_01v8", wn, 0.15),
                  mos("nb", "mid", "b", "vss", "vss", "nfet_01v8", wn, 0.15),
                  mos("pa", "y", "a", "vdd", "vdd", "pfet_01v8", wn, 0.15),
                  mos("pb", "y", "b", "vdd", "vdd", "pfet_01v8", wn, 0.15),
                  ".ends"]
    for wn in TGATE_WIDTHS:
        lines += [f".subckt tg{tag(wn)} a y vdd vss",
                  mos("n", "y", "vdd", "a", "vss", "nfet_01v8", wn, 0.15),
                  mos("p", "y", "vss", "a", "vdd", "pfet_01v8", 2 * wn, 0.15),
                  ".ends"]

    # Shaping inverters
    # One inverter per size feeds every entry of that size. Its width is a quarter of the gate
    # width it drives, so each input edge is a fan-out-4 edge without a row of dummy gates.
    # The smallest transmission gate would need less than the minimum width, so it gets 0.42 um.
    for wn in INVERTER_WIDTHS:
        count = sum(1 for entry in entries if entry["node"] == f"in_inv{tag(wn)}")
        width = count * wn / 4
        lines += inverter_cell(f"shape_inv{tag(wn)}", width, 2 * width)
        lines.append(f"xshape_inv{tag(wn)} ramp in_inv{tag(wn)} vdd 0 shape_inv{tag(wn)}")
    for wn in NAND_WIDTHS:
        count = sum(1 for entry in entries if entry["node"] == f"in_nand{tag(wn)}")
        width = count * wn / 6
        lines += inverter_cell(f"shape_nand{tag(wn)}", width, 2 * width)
        lines.append(f"xshape_nand{tag(wn)} ramp in_nand{tag(wn)} vdd 0 shape_nand{tag(wn)}")
    for wn in TGATE_WIDTHS:
        count = sum(1 for entry in entries if entry["kind"] == "tgate" and entry["wn"] == wn)
        width = max(count * wn / 4, MINIMUM_WIDTH)
        lines += inverter_cell(f"shape_tg{tag(wn)}", width, 2 * width)
        lines.append(f"xshape_tg{tag(wn)} ramp pre_tg{tag(wn)} vdd 0 shape_tg{tag(wn)}")

    # Entries
    for entry in entries:
        name, node, wn = entry["name"], entry["node"], entry["wn"]
        if entry["kind"] == "inv":
            lines.append(f"xdut_{name} {node} out_{name} vdd 0 inv{tag(wn)}")
        elif entry["kind"] == "nand2":
            pins = f"{node} vdd" if entry["input"] == "a" else f"vdd {node}"
            lines.append(f"xdut_{name} {pins} out_{name} vdd 0 nand{tag(wn)}")
        else:
            lines.append(f"xdrive_{name} pre_tg{tag(wn)} {node} vdd 0 inv{tag(wn)}")
            lines.append(f"xdut_{name} {node} out_{name} vdd 0 tg{tag(wn)}")
        if entry["load_kind"] == "fanout":
            lines += [f"xload{k}_{name} out_{name} fan{k}_{name} vdd 0 inv{tag(wn)}" for k in range(entry["load"])]
        else:
            lines.append(f"cload_{name} out_{name} 0 {entry['load']}f")

    # On-resistance bench
    lines += ["vsweep ron_in 0 0"]
    for wn in TGATE_WIDTHS:
        lines += [f"xron{tag(wn)} ron_in ron_out{tag(wn)} vdd 0 tg{tag(wn)}",
                  f"vdelta{tag(wn)} ron_out{tag(wn)} ron_in {RON_STEP:g}"]

    currents = [f"i(vdelta{tag(wn)})" for wn in TGATE_WIDTHS]
    lines += TRUNCATION
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vsweep 0 {vdd:g} {vdd / 40:.6g}",
              f"wrdata ron.txt {' '.join(currents)}",
              f"tran 1p {LOGIC_STOP:g} 0 {LOGIC_STEP:g}"]
    lines += wrdata_lines("logic", [f"v({node})" for node in logic_nodes()])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def logic_nodes():
    nodes = []
    for entry in logic_entries():
        for node in (entry["node"], f"out_{entry['name']}"):
            if node not in nodes:
                nodes.append(node)
    return nodes


def starved_entries():
    return [(current, load, f"s{current}u_c{load}") for current in STARVED_CURRENTS for load in STARVED_LOADS]


def starved_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    rise, fall = STARVED_EDGES
    inverter, source = STARVED_INVERTER, STARVED_SOURCE
    lines = ["starved stage delays", f"vsupply vdd 0 {vdd:g}",
             f"vramp ramp 0 pwl(0 0 {rise:g} 0 {rise + 100e-12:g} {vdd:g} {fall:g} {vdd:g} {fall + 100e-12:g} 0)",
             ".subckt starved a y vbn vbp vdd vss",
             mos("ps", "sp", "vbp", "vdd", "vdd", "pfet_01v8", source["wp"], source["l"]),
             mos("pi", "y", "a", "sp", "vdd", "pfet_01v8", inverter["wp"], inverter["l"]),
             mos("ni", "y", "a", "sn", "vss", "nfet_01v8", inverter["wn"], inverter["l"]),
             mos("ns", "sn", "vbn", "vss", "vss", "nfet_01v8", source["wn"], source["l"]),
             ".ends"]
    lines += inverter_cell("next", inverter["wn"], inverter["wp"], inverter["l"])

    # Bias mirrors, one per reference current
    for current in STARVED_CURRENTS:
        lines += [f"iref{current} vdd vbn{current} {current}u",
                  mos(f"diode_n{current}", f"vbn{current}", f"vbn{current}", "0", "0", "nfet_01v8", source["wn"], source["l"]),
                  mos(f"mirror{current}", f"vbp{current}", f"vbn{current}", "0", "0", "nfet_01v8", source["wn"], source["l"]),
                  mos(f"diode_p{current}", f"vbp{current}", f"vbp{current}", "vdd", "vdd", "pfet_01v8", source["wp"], source["l"])]

    # Stage chains
    # The stage after the measured one is a plain inverter of the starved stage's size, because
    # the starving gates sit on the bias and add nothing to the input capacitance.
    for current, load, name in starved_entries():
        bias = f"vbn{current} vbp{current}"
        lines += [f"xfirst_{name} ramp in_{name} {bias} vdd 0 starved", f"cfirst_{name} in_{name} 0 {load}f",
                  f"xdut_{name} in_{name} out_{name} {bias} vdd 0 starved", f"cdut_{name} out_{name} 0 {load}f",
                  f"xnext_{name} out_{name} end_{name} vdd 0 next"]
    nodes = [f"v({node}{current})" for current in STARVED_CURRENTS for node in ("vbn", "vbp")]
    for *_, name in starved_entries():
        nodes += [f"v(in_{name})", f"v(out_{name})"]
    lines += TRUNCATION
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 10p {STARVED_STOP:g} 0 {STARVED_STEP:g}"]
    lines += wrdata_lines("starved", nodes)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Simulation

def simulate(kind, corner, text):
    folder = RUNS / f"{kind}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    deck = folder / f"{kind}.sp"
    deck.write_text(text)
    run(deck, corner, folder)
    print(f"  {kind} at {corner} done", flush=True)
    return folder


def read_chunks(folder, prefix, vectors, chunk=12):
    columns = {}
    for i in range(0, len(vectors), chunk):
        columns.update(read_wrdata(folder / f"{prefix}_{i // chunk}.txt", vectors[i:i + chunk]))
    return columns


def collect_gmid(folder):
    tables = {}
    for key in gmid_keys():
        vectors = [model_vector(key, quantity) for quantity in MODEL_QUANTITIES]
        data = read_wrdata(folder / f"gmid_{device_name(*key)}.txt", vectors)
        tables[key] = gmid_table(data["scale"], *[data[vector] for vector in vectors], width=key[1])
    return tables


def collect_logic(folder, corner):
    vdd = CORNERS[corner]["vdd"]
    data = read_chunks(folder, "logic", logic_nodes())
    time = data["scale"]
    rows = {"inv": [], "nand2": [], "tgate": []}
    for entry in logic_entries():
        kind, wn, load = entry["kind"], entry["wn"], entry["load"]
        vin, vout = data[entry["node"]], data[f"out_{entry['name']}"]
        inverting = -1 if kind != "tgate" else 1

        # Measure both output edges
        rise, rise_slew = stage_delay(time, vin, vout, vdd, inverting, 1)
        fall, fall_slew = stage_delay(time, vin, vout, vdd, -inverting, -1)

        row = {"corner": corner, "wn_um": wn, "wp_um": wn if kind == "nand2" else 2 * wn}
        if kind == "inv":
            fanout = entry["load_kind"] == "fanout"
            row.update(fanout=load if fanout else 0, cload_ff=0 if fanout else load)
        elif kind == "nand2":
            row.update(input=entry["input"], cload_ff=load)
        else:
            row.update(cload_ff=load)
        row.update(tpd_rise_ps=rise * 1e12, tpd_fall_ps=fall * 1e12,
                   slew_rise_ps=rise_slew * 1e12, slew_fall_ps=fall_slew * 1e12)
        rows[kind].append(row)

    # Add on-resistance at both rails and mid-supply
    currents = [f"i(vdelta{tag(wn)})" for wn in TGATE_WIDTHS]
    ron = read_wrdata(folder / "ron.txt", currents)
    for row in rows["tgate"]:
        current = np.abs(ron[f"i(vdelta{tag(row['wn_um'])})"])
        if np.any(current <= 0):
            raise ValueError(f"transmission gate {row['wn_um']} um conducts no current")
        resistance = RON_STEP / current
        for label, level in (("ron_low_ohm", 0.0), ("ron_mid_ohm", vdd / 2), ("ron_high_ohm", vdd)):
            row[label] = float(np.interp(level, ron["scale"], resistance))
        row["ron_max_ohm"] = float(resistance.max())
    return rows


def collect_starved(folder, corner):
    vdd = CORNERS[corner]["vdd"]
    nodes = [f"{node}{current}" for current in STARVED_CURRENTS for node in ("vbn", "vbp")]
    for *_, name in starved_entries():
        nodes += [f"in_{name}", f"out_{name}"]
    data = read_chunks(folder, "starved", nodes)
    time = data["scale"]
    rows = []
    for current, load, name in starved_entries():
        vin, vout = data[f"in_{name}"], data[f"out_{name}"]
        rise, rise_slew = stage_delay(time, vin, vout, vdd, -1, 1)
        fall, fall_slew = stage_delay(time, vin, vout, vdd, 1, -1)
        rows.append({"corner": corner, "iref_ua": current, "cload_ff": load,
                     "tpd_rise_ps": rise * 1e12, "tpd_fall_ps": fall * 1e12,
                     "slew_rise_ps": rise_slew * 1e12, "slew_fall_ps": fall_slew * 1e12,
                     "vbn": data[f"vbn{current}"][0], "vbp": data[f"vbp{current}"][0]})
    return rows


# Output

def format_value(value):
    return value if isinstance(value, str) else f"{value:.5g}"


def write_rows(path, rows, comment):
    if not rows:
        raise ValueError(f"table {path.name} came out empty")
    names = list(rows[0])
    text = [f"# {comment}", ",".join(names)]
    text += [",".join(format_value(row[name]) for name in names) for row in rows]
    path.write_text("\n".join(text) + "\n")


def write_gmid(corner, tables):
    setting = CORNERS[corner]
    written = []
    for key, table in tables.items():
        kind, width, length = key
        rows = [dict(zip(table, values)) for values in zip(*table.values())]
        name = table_name(key, corner)
        path = TABLES / f"gmid_{kind}_W{width:g}_L{length:g}_{corner}.csv"
        write_rows(path, rows, f"{name}: W={width:g} um, |VDS|={setting['vdd'] / 2:g} V, VBS=0, "
                               f"{setting['process']} {setting['temp']} C")
        written.append((name, path))
    return written


def gmid_point(table, target):
    """Operating point at one gm/ID, at the last crossing of it towards strong inversion."""
    values = table["gm_over_id"]
    above = np.nonzero(values[:-1] >= target)[0]
    if len(above) == 0 or values[-1] >= target:
        raise ValueError(f"gm/ID {target} is outside the table")
    i = above[-1]
    fraction = (values[i] - target) / (values[i] - values[i + 1])
    return {column: float(table[column][i] + fraction * (table[column][i + 1] - table[column][i]))
            for column in ("vgs", "id_per_um", "ft", "gm_over_gds")}


def main():
    TABLES.mkdir(parents=True, exist_ok=True)
    RUNS.mkdir(parents=True, exist_ok=True)

    # Clear the previous tables so that a renamed one cannot linger
    for old in list(TABLES.glob("*.csv")) + list(TABLES.glob("README.md")):
        old.unlink()
    builders = {"gmid": gmid_deck, "logic": logic_deck, "starved": starved_deck}
    jobs = [(kind, corner) for corner in CORNER_NAMES for kind in builders]

    # Run the decks, two at a time
    print(f"simulating {len(jobs)} decks, {PARALLEL_RUNS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {job: pool.submit(simulate, job[0], job[1], builders[job[0]](job[1])) for job in jobs}
        folders = {job: future.result() for job, future in futures.items()}

    # Measure and write the gm/ID tables
    gmid = {}
    readme_rows = []
    for corner in CORNER_NAMES:
        gmid[corner] = collect_gmid(folders[("gmid", corner)])
        written = write_gmid(corner, gmid[corner])
        readme_rows += written
        print(f"gm/ID at {corner}: {len(written)} tables", flush=True)

    # Measure and write the delay tables
    logic = {"inv": [], "nand2": [], "tgate": []}
    starved = []
    for corner in CORNER_NAMES:
        for kind, rows in collect_logic(folders[("logic", corner)], corner).items():
            logic[kind] += rows
        starved += collect_starved(folders[("starved", corner)], corner)
        print(f"delays at {corner}: measured", flush=True)
    delay_files = {
        "inv": (logic["inv"], "delay table inv: CMOS inverter, Wp/Wn=2, L=0.15, input edge at fan-out 4"),
        "nand2": (logic["nand2"], "delay table nand2: Wp=Wn, L=0.15, other input high, input edge at fan-out 4"),
        "tgate": (logic["tgate"], "delay table tgate: Wp/Wn=2, L=0.15, driven by a same-size inverter, on-resistance at 10 mV"),
        "starved": (starved, "delay table starved: second stage of a chain at one bias, each stage loaded by cload and the next stage"),
    }
    for kind, (rows, comment) in delay_files.items():
        path = TABLES / f"delay_{kind}.csv"
        write_rows(path, rows, comment)
        readme_rows.append((f"delay table {kind}", path))
        print(f"delay table {kind}: {len(rows)} rows", flush=True)

    summary = reference_points(gmid, logic["inv"], starved)
    write_readme(readme_rows, summary)
    print(f"wrote {len(readme_rows)} tables and README.md to {TABLES}", flush=True)
    return 0


def reference_points(gmid, inverters, starved):
    """Figures quoted most often, printed and kept in the README."""
    points = []
    for kind, length in (("nfet_01v8", 0.15), ("nfet_01v8", 0.5), ("pfet_01v8", 0.15), ("pfet_01v8", 0.5)):
        for width in (1.0, WIDE):
            for target in GMID_TARGETS:
                key = (kind, width, length)
                points.append((table_name(key, "typical"), target, gmid_point(gmid["typical"][key], target)))
    fo4 = {}
    for corner in CORNER_NAMES:
        for wn in INVERTER_WIDTHS:
            row = next(r for r in inverters if r["corner"] == corner and r["wn_um"] == wn and r["fanout"] == 4)
            fo4[(corner, wn)] = (row["tpd_rise_ps"], row["tpd_fall_ps"])
    currents = {}
    for corner, load in ((corner, load) for load in (20, 10) for corner in CORNER_NAMES):
        rows = [r for r in starved if r["corner"] == corner and r["cload_ff"] == load]
        mean = [(r["tpd_rise_ps"] + r["tpd_fall_ps"]) / 2 for r in rows]
        current = interpolate_log([r["iref_ua"] for r in rows], mean, STARVED_TARGET * 1e12)
        vbn = float(np.interp(current, [r["iref_ua"] for r in rows], [r["vbn"] for r in rows]))
        vbp = float(np.interp(current, [r["iref_ua"] for r in rows], [r["vbp"] for r in rows]))
        spread = float(np.interp(current, [r["iref_ua"] for r in rows], [r["tpd_rise_ps"] - r["tpd_fall_ps"] for r in rows]))
        currents[(corner, load)] = (current, vbn, vbp, spread)

    for name, target, point in points:
        print(f"{name}: gm/ID {target} at vgs {point['vgs']:.3f} V, {point['id_per_um'] * 1e6:.3g} uA/um, "
              f"ft {point['ft'] / 1e9:.3g} GHz, gain {point['gm_over_gds']:.3g}", flush=True)
    for (corner, wn), (rise, fall) in fo4.items():
        print(f"FO4 inverter Wn={wn:g} at {corner}: rise {rise:.1f} ps, fall {fall:.1f} ps", flush=True)
    for (corner, load), (current, vbn, vbp, spread) in currents.items():
        print(f"starved stage 125 ps at {load} fF, {corner}: {current:.1f} uA (vbn {vbn:.3f} V, vbp {vbp:.3f} V, "
              f"rise minus fall {spread:.1f} ps)", flush=True)
    return points, fo4, currents


def write_readme(tables, summary):
    points, fo4, currents = summary
    corners = ", ".join(f"{name} ({CORNERS[name]['process']}, {CORNERS[name]['vdd']:g} V, {CORNERS[name]['temp']} C)"
                        for name in CORNER_NAMES)
    inverter, source = STARVED_INVERTER, STARVED_SOURCE
    example = sum(fo4[("slow", 0.84)]) / 2
    text = f"""# Sizing tables

These tables are generated by `make tables` (`sizing/tables.py`) from ngspice runs of the PDK's devices at the {corners} corners. Cite a table by its name in a device comment, for example `$ gm/ID 14, 40 uA (gmid nfet_01v8 L=0.15 typical)` or `$ FO4 delay {example:.0f} ps at slow (delay table inv)`. Every CSV file starts with one comment line (`#`) that repeats its name and conditions, followed by a header row. Every MOS in these runs carries its junction areas and perimeters for a single finger (ad = as = 0.29 W, pd = ps = 2 (W + 0.29)).

## gm/ID tables

Each gm/ID table is one device of one width and length, with the source and bulk tied, |VDS| = VDD/2 and |VGS| swept from 0 to VDD in 20 mV steps. PMOS values are magnitudes. gm, gds and cgg are the model's own small-signal values at each point. ft is gm / (2 pi cgg), so it is the intrinsic transit frequency without wiring. The tables without a W in their name are at W = 1 um. Scale id_per_um by the width you choose, but note that the model has a strong narrow-width effect near threshold. Compare the W = 1 and W = {WIDE:g} reference points below, and for a device much wider than 1 um take the W = {WIDE:g} table.

| Column | Unit | Meaning |
|---|---|---|
| vgs | V | gate-source voltage magnitude |
| id_per_um | A/um | drain current per um of width |
| gm_over_id | 1/V | transconductance efficiency |
| gm_over_gds | 1 | intrinsic gain at VDS = VDD/2 |
| ft | Hz | gm / (2 pi cgg) |
| vdsat | V | the model's saturation voltage |

## Delay tables

Delays are taken from the input's 50 % crossing to the output's 50 % crossing, and slews are the 20-80 % transition times of the output. tpd_rise is the delay to a rising output and tpd_fall to a falling output. Each delay table holds all three corners, with the corner in its first column. The input edge of the inverter, NAND2 and transmission-gate driver comes from a shaping inverter that drives four times its own gate width (fan-out 4) and is itself driven by a {RAMP_TIME * 1e12:g} ps ramp.

| Table | Circuit and conditions | Columns besides corner and delays |
|---|---|---|
| delay table inv | Inverter with Wp = 2 Wn, L = 0.15 um, Wn = {", ".join(f"{w:g}" for w in INVERTER_WIDTHS)} um. The load is fan-out 1, 2 or 4 of the same inverter, or a fixed capacitor of {", ".join(str(c) for c in INVERTER_LOADS)} fF. | wn_um, wp_um, fanout (0 for a capacitor), cload_ff (0 for a fan-out) |
| delay table nand2 | NAND2 with Wn = Wp = {", ".join(f"{w:g}" for w in NAND_WIDTHS)} um, L = 0.15 um, the other input high. Input a drives the NMOS next to the output and input b the NMOS next to vss. | wn_um, wp_um, input, cload_ff |
| delay table tgate | Transmission gate with Wp = 2 Wn, Wn = {", ".join(f"{w:g}" for w in TGATE_WIDTHS)} um, L = 0.15 um, both devices on, driven by an inverter of the same Wn and Wp. The delay is from the gate's input to its output. On-resistance is measured with {RON_STEP * 1e3:g} mV across the gate at an input of 0, VDD/2 and VDD, and ron_max is the peak over that range. | wn_um, wp_um, cload_ff, ron_low_ohm, ron_mid_ohm, ron_high_ohm, ron_max_ohm |
| delay table starved | Current-starved inverter: inverter Wn = {inverter['wn']:g} um, Wp = {inverter['wp']:g} um, L = {inverter['l']:g} um, with a starving NMOS {source['wn']:g}/{source['l']:g} um and PMOS {source['wp']:g}/{source['l']:g} um. The bias comes from a diode NMOS of the starving size carrying iref, and a mirrored diode PMOS of the starving size, so both starving devices carry about iref. Two stages at the same bias are chained, each loaded by cload and the next stage, and the second one is measured. The stage after it is a plain inverter of the starved stage's inverter size, since the starving gates add no input capacitance. The first stage is driven by a 100 ps ramp. iref runs from {STARVED_CURRENTS[0]} to {STARVED_CURRENTS[-1]} uA. | iref_ua, cload_ff, vbn, vbp (bias voltages at that iref) |

## Table list

| Name | File |
|---|---|
"""
    text += "".join(f"| {name} | {path.name} |\n" for name, path in tables)
    text += """
## Reference points

The gm/ID figures below are read at the highest vgs at which each table reaches that gm/ID.

| Table | gm/ID (1/V) | vgs (V) | id_per_um (uA/um) | ft (GHz) | gm_over_gds |
|---|---|---|---|---|---|
"""
    text += "".join(f"| {name} | {target} | {p['vgs']:.3f} | {p['id_per_um'] * 1e6:.3g} | {p['ft'] / 1e9:.3g} | "
                    f"{p['gm_over_gds']:.3g} |\n" for name, target, p in points)
    text += "\n| Corner | Wn (um) | FO4 tpd_rise (ps) | FO4 tpd_fall (ps) |\n|---|---|---|---|\n"
    text += "".join(f"| {corner} | {wn:g} | {rise:.1f} | {fall:.1f} |\n" for (corner, wn), (rise, fall) in fo4.items())
    text += ("\nThe starved stage reaches a mean delay of 125 ps at the reference currents below, "
             "interpolated in log-log between rows. The bias voltages and the rise-fall difference are interpolated "
             "at that current.\n\n"
             "| Load (fF) | Corner | iref (uA) | vbn (V) | vbp (V) | tpd_rise - tpd_fall (ps) |\n"
             "|---|---|---|---|---|---|\n")
    text += "".join(f"| {load} | {corner} | {current:.1f} | {vbn:.3f} | {vbp:.3f} | {spread:.1f} |\n"
                    for (corner, load), (current, vbn, vbp, spread) in currents.items())
    (TABLES / "README.md").write_text(text)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, FileNotFoundError) as error:
        print(f"tables failed: {error}", file=sys.stderr)
        sys.exit(1)
