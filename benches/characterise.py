#!/usr/bin/env python3
"""Block characterisation for the model"""

import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spicerun, stimulus  # noqa: E402
from channel import rlgc  # noqa: E402

UI = 500e-12
PERIOD = 1e-9
EDGE = 80e-12
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PARALLEL = 2
CODES = 64
LEG_TARGET = 240.0

# pulse runs, idle ones and then runs of zeros and ones long enough for the tail to settle
LEAD_BITS = 4
RUN_BITS = 24

# open-loop DLL runs, codes measured before the refinement near the lock
DLL_CODES = [0, 128, 256, 511]
DLL_STOP = 5e-9
DLL_MEASURE = 3e-9
STAGE_TARGET = PERIOD / 8

# receiver runs at two duty codes, then the clock chain at code 32
DUTY_CODES = [16, 48]
BALANCE_CODES = [8, 24]
CHAIN_START = 1e-9
CHAIN_STOP = 5.5e-9
CHAIN_MEASURE = 2.5e-9
SOURCE_EDGE = 50e-12
SOURCE_START = 0.1e-9
RCK_STOP = 25e-9
RCK_MEASURE = 4e-9

# trim run, one slot a trim code, then one a phase
# A phase change goes through the enable retiming, and at 2 ns a slot its last edge still read 5 ps off (typical),
# so phase slots keep 3 ns while trim slots take 2 ns.
TRIM_SLOT = 2e-9
PHASE_SLOT = 3e-9
TAP_EDGE = 80e-12

NOISE_BAND = (1e6, 50e9)

CPU_SECONDS = {}
DEAD_STAGE = 3 * PERIOD / 8
DUTY_LIMIT = PERIOD / 8


class DesignFailure(RuntimeError):
    """A run that ended well but shows the circuit failing, such as a clock that stops."""


def settings_from_environment():
    """Corner, folder, header, cells and supply for a signoff run or a run by hand."""
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if "SIGNOFF_DIR" in os.environ:
        return {"corner": corner, "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
                "header": Path(os.environ["SIGNOFF_HEADER"]), "cells": Path(os.environ["SIGNOFF_NETLIST"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    folder = ROOT / "build/runs/model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spicerun.header(corner))
    cells = folder / "cells.spice"
    cells.write_text("\n".join(path.read_text() for path in sorted(ROOT.glob("circuits/*/*.spice"))))
    return {"corner": corner, "folder": folder, "header": header, "cells": cells, "vdd": spicerun.CORNERS[corner]["vdd"]}


def normalise(settings):
    """Settings as a dict, from a dict or from the lane's (corner, folder, header, cells, vdd) tuple."""
    if isinstance(settings, dict):
        result = dict(settings)
    else:
        corner, folder, header, cells, vdd = settings
        result = {"corner": corner, "folder": folder, "header": header, "cells": cells, "vdd": vdd}
    for key in ("corner", "folder", "header", "cells", "vdd"):
        if key not in result:
            raise ValueError(f"settings lack {key}")
    result["folder"] = Path(result["folder"]).resolve()
    result["header"] = Path(result["header"]).resolve()
    result["cells"] = Path(result["cells"]).resolve()
    for key in ("header", "cells"):
        if not result[key].is_file():
            raise ValueError(f"{key} file {result[key]} is missing")
    result["vdd"] = float(result["vdd"])
    return result


def subckt_ports(text):
    """Port names of every subcircuit in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    ports = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return ports


class Netlist:
    """Instances placed by port name, so a cell's port order can change without breaking a deck."""

    def __init__(self, cells_text):
        self.ports = subckt_ports(cells_text)

    def has(self, cell):
        return cell in self.ports

    def place(self, name, cell, nets):
        if cell not in self.ports:
            raise ValueError(f"the netlist has no subcircuit {cell}")
        missing = [port for port in self.ports[cell] if port not in nets]
        if missing:
            raise ValueError(f"{name} ({cell}): no net for {' '.join(missing)}")
        return f"x{name} " + " ".join(nets[port] for port in self.ports[cell]) + f" {cell}"


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def tie(prefix, value, width, names=None):
    """DC sources for a code bus, and the nets keyed by port name."""
    lines, nets = [], {}
    for bit, level in enumerate(bits_of(value, width)):
        net = f"{names or prefix}{bit}"
        lines.append(f"v{net} {net} 0 {{vdd*{level}}}")
        nets[f"{prefix}{bit}"] = net
    return lines, nets


def preamble(title, settings, kit=False, channel=True):
    lines = [title, f".include {settings['header']}", f".include {settings['cells']}",
             f".include {ROOT}/benches/dram_model.spice"]
    if kit:
        lines.append(f".include {KIT_CELLS}")
    if channel:
        lines.append(f".include {settings['channel']}")
    lines += [f".param vdd={settings['vdd']}", "vvss vss 0 0", "vvdd vdd 0 {vdd}"]
    return lines


def transient(lines, step, stop, maximum, probes, options="method=gear reltol=1e-3"):
    lines += ["", f".options {options}", f".tran {step:.4g} {stop:.6g} 0 {maximum:.4g}", ".save " + " ".join(probes),
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt " + " ".join(probes),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run decks

def start(folder, name, text):
    return (folder / name, *spicerun.start(folder / name, text))


def simulate(folder, decks):
    """Run decks at most PARALLEL at a time; return each run's folder and log text."""
    pending = list(decks.items())
    running, done = [], {}
    while pending or running:
        while pending and len(running) < PARALLEL:
            name, text = pending.pop(0)
            print(f"characterise: starting {name}", flush=True)
            running.append(start(folder, name, text))
        run, process, log = running.pop(0)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log.close()
        text = (run / "ngspice.log").read_text(errors="replace")
        fatal = spicerun.FATAL.search(text)
        if process.returncode != 0 or fatal:
            reason = fatal[0] if fatal else f"status {process.returncode}"
            raise RuntimeError(f"ngspice failed in {run}: {reason}")
        CPU_SECONDS[run.name] = round(usage.ru_utime + usage.ru_stime, 1)
        print(f"characterise: {run.name} done in {CPU_SECONDS[run.name]} CPU-s", flush=True)
        done[run.name] = (run, text)
    return done


def echoed(log, names):
    """Figures echoed as "name = value"; every name must be there and finite."""
    found = dict(re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", log))
    values = {}
    for name in names:
        if name not in found:
            raise RuntimeError(f"the run printed no {name}")
        try:
            values[name] = float(found[name])
        except ValueError as error:
            raise RuntimeError(f"{name} = {found[name]} is not a number") from error
        if not np.isfinite(values[name]):
            raise RuntimeError(f"{name} is not finite")
    return values


def crossings(t, v, level, rising=True):
    return measure.rising_edges(t, v if rising else -np.asarray(v), level if rising else -level)


# Leg resistance against code

def leg_deck(settings, netlist):
    lines = preamble("Leg resistance against code", settings, channel=False)
    probes = []
    for code in range(CODES):
        bits = bits_of(code, 6)
        down = {"pad": f"pd_pad{code}", "g0": "vdd", "vss": "vss", "vdd": "vdd"}
        up = {"pad": f"pu_pad{code}", "g0": "vss", "vss": "vss", "vdd": "vdd"}
        for finger, bit in enumerate(bits, start=1):
            down[f"g{finger}"] = "vdd" if bit else "vss"
            up[f"g{finger}"] = "vss" if bit else "vdd"
        lines += [netlist.place(f"pd{code}", "tx_pulldown_leg", down), f"vpd{code} pd_pad{code} 0 {{vdd/2}}",
                  netlist.place(f"pu{code}", "odt_pullup_leg", up), f"vpu{code} pu_pad{code} 0 {{vdd/2}}"]
        probes += [f"pd{code}", f"pu{code}"]

    # echo each leg's large-signal resistance at VDD/2
    lines += ["", ".control", "op"]
    for name in probes:
        lines += [f"let r_{name} = {settings['vdd'] / 2} / abs(i(v{name}))", f"echo r_{name} = $&r_{name}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leg_tables(log):
    values = echoed(log, [f"r_{kind}{code}" for kind in ("pd", "pu") for code in range(CODES)])
    return {"pulldown_ohm": [values[f"r_pd{code}"] for code in range(CODES)],
            "pullup_ohm": [values[f"r_pu{code}"] for code in range(CODES)]}


def nearest_code(table, target=LEG_TARGET):
    return int(np.argmin(np.abs(np.asarray(table) - target)))


# Receive and transmit data paths

def leg_nets(netlist, codes, mode):
    """Predriver, legs, pad and slicer loads on dq_core, in ODT (read) or driver (write) mode."""
    lines, nets = [], {"vdd": "vdd", "vss": "vss"}
    for prefix, value, width in (("pd_code", codes["pd_code"], 6), ("pu_code", codes["pu_code"], 6),
                                 ("leg_en", 31, 5), ("odt_leg_en", 31, 5)):
        bus, named = tie(prefix, value, width)
        lines += bus
        nets.update(named)
    for leg in range(5):
        for finger in range(7):
            nets[f"pdg{leg}_{finger}"] = f"pdg{leg}_{finger}"
            nets[f"pug{leg}_{finger}"] = f"pug{leg}_{finger}"
    nets.update({"din": "din" if mode == "write" else "vss", "drv_en": "vdd" if mode == "write" else "vss",
                 "odt_en": "vss" if mode == "write" else "vdd"})
    lines.append(netlist.place("pre", "tx_predriver", nets))
    lines.append(netlist.place("pd", "tx_pulldown", {**nets, "pad": "dq_core"}))
    lines.append(netlist.place("pu", "odt_pullup", {**nets, "pad": "dq_core"}))
    lines.append(netlist.place("pad_dq", "pad_esd", {"pad": "dq", "core": "dq_core", "vdd": "vdd", "vss": "vss"}))
    lines.append("cw_dq_core dq_core vss 10f $ 50 um from the legs to the slicers")

    # Park the slicer clocks low, so their inputs load dq_core without kicking it.
    lines.append("vth vth 0 {0.75*vdd}")
    for name in ("eh", "el", "oh", "ol"):
        lines.append(netlist.place(f"sa_{name}", "strongarm", {"inp": "dq_core", "inn": "vth", "clk": "vss",
                                                              "outp": f"sa_{name}_p", "outn": f"sa_{name}_n",
                                                              "vdd": "vdd", "vss": "vss"}))
    return lines


def pin_nodeset(level, pins=("dq_core", "dq", "dram_pad")):
    """Guide the operating point of a pin and its channel, because gmin stepping can settle the channel's T line above the rails."""
    return [".nodeset " + " ".join(f"v({pin})={level}" for pin in pins)]


def step_pattern():
    return [1] * LEAD_BITS + [0] * RUN_BITS + [1] * RUN_BITS


def read_deck(settings, netlist, codes):
    lines = preamble("Read pulse response", settings)
    lines += leg_nets(netlist, codes, "read")
    lines += ["xdram dram_pad dram_drive dram_model", "xch_dq dq dram_pad channel",
              f"vdram dram_drive 0 pwl({stimulus.pwl(step_pattern(), UI, EDGE, 0, settings['vdd'], 0)})"]
    lines += pin_nodeset("{vdd}")
    stop = len(step_pattern()) * UI
    return transient(lines, 1e-12, stop, 5e-12, ["v(dq_core)"])


def write_deck(settings, netlist, codes):
    lines = preamble("Write pulse response", settings, kit=True)
    lines += leg_nets(netlist, codes, "write")

    # Drive din through two kit inverters, so the predriver sees a real edge and source.
    lines += [f"vserial serial 0 pwl({stimulus.pwl(step_pattern(), UI, 30e-12, 0, settings['vdd'], 0)})",
              "xserial1 serial vss vss vdd vdd serial_b sky130_fd_sc_hd__inv_2",
              "xserial2 serial_b vss vss vdd vdd din sky130_fd_sc_hd__inv_4",
              "xdram dram_pad dram_drive dram_model", "xch_dq dq dram_pad channel", "vdram dram_drive 0 {vdd}"]
    lines += pin_nodeset("{vdd}")
    stop = len(step_pattern()) * UI
    return transient(lines, 1e-12, stop, 5e-12, ["v(xdram.die)"])


def noise_deck(settings, netlist, codes):
    """Noise at the slicer input with the DRAM driving low; no KLU, because it breaks .noise."""
    lines = preamble("Read noise at the slicer input", settings)
    lines += leg_nets(netlist, codes, "read")
    lines += ["xdram dram_pad dram_drive dram_model", "xch_dq dq dram_pad channel", "vdram dram_drive 0 dc 0 ac 1"]
    lines += pin_nodeset("{vdd/2}")
    lines += ["", ".control", f"noise v(dq_core) vdram dec 20 {NOISE_BAND[0]:.4g} {NOISE_BAND[1]:.4g}", "setplot noise2",
              "let noise_uv = 1e6 * onoise_total", "echo noise_uv = $&noise_uv", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_responses(run, name, vdd):
    """Falling and rising step responses on a 1 ps grid from each launch edge, and the settled levels."""
    waves = measure.read_columns(run / "waves.txt", ["time", name])
    pattern = step_pattern()
    grid = np.arange(0, RUN_BITS * UI, 1e-12)
    fall_launch = LEAD_BITS * UI
    rise_launch = (LEAD_BITS + RUN_BITS) * UI
    high = float(measure.sample(waves["time"], waves[name], [fall_launch])[0])
    fall = measure.sample(waves["time"], waves[name], fall_launch + grid)
    low = float(fall[-1])
    rise = measure.sample(waves["time"], waves[name], np.minimum(rise_launch + grid, waves["time"][-1]))
    if len(pattern) * UI > waves["time"][-1] + 2e-12:
        raise RuntimeError(f"{run}: the run ended early")
    if not (-0.1 < low < high < vdd + 0.1):
        raise RuntimeError(f"{run}: levels {low:.3f} V and {high:.3f} V lie outside the rails")
    return {"fall": (fall - high).tolist(), "rise": (rise - low).tolist(), "high": high, "low": low,
            "step_ps": 1.0, "vdd": vdd}


# Open-loop DLL

def duty_clock_pwl(vdd, high_time, stop):
    """PWL points of the line's input clock, its rising edges from SOURCE_START, with the given high time at
    mid-swing."""
    points = [(0.0, 0.0)]
    rise = SOURCE_START
    while rise + PERIOD <= stop:
        fall = rise + high_time
        points += [(rise - SOURCE_EDGE / 2, 0.0), (rise + SOURCE_EDGE / 2, vdd), (fall - SOURCE_EDGE / 2, vdd),
                   (fall + SOURCE_EDGE / 2, 0.0)]
        rise += PERIOD
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def dll_deck(settings, netlist, code, balance=16):
    lines = preamble(f"DLL open loop at code {code}", settings, channel=False)
    bus, nets = tie("code", code, 9)
    lines += bus
    lines.append(netlist.place("dac", "dll_bias_dac", {**nets, "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "vss"}))
    lines += [f"vclock clock_source 0 pwl({stimulus.clock_pwl(PERIOD, SOURCE_EDGE, 0, settings['vdd'], SOURCE_START, DLL_STOP)})",
              "rclock clock_source ck_in 50"]
    lines += tap_loads(netlist, balance)
    probes = ["v(ck_in)", "v(ckd0)", "v(ckd225)", "v(ckd90)", "v(ckd315)"]
    return transient(lines, 2e-12, DLL_STOP, 10e-12, probes)


def tap_loads(netlist, balance=16):
    """Delay line at a balance code with the loads its taps carry in the lane."""
    lines, nets = tie("balance", balance, 5)
    lines += [netlist.place("dll", "dll_delay_line", {**nets, "ck_in": "ck_in", "vbn": "vbn", "vbp": "vbp", "ckd0": "ckd0",
                                                      "ckd225": "ckd225", "ckd90": "ckd90", "ckd315": "ckd315",
                                                      "ckd180": "ckd180", "vdd": "vdd", "vss": "vss"}),
              "cw_vbn vbn vss 30f $ 150 um bias route across the byte", "cw_vbp vbp vss 30f $ 150 um bias route across the byte"]
    for tap in ("ckd0", "ckd90", "ckd225", "ckd315"):
        lines.append(f"cbyte_{tap} {tap} vss 50f $ eight pins and 150 um")

    # Add the detectors where the netlist has them, idle, because they load the taps in the lane.
    if netlist.has("dll_phase_detector"):
        lines.append(netlist.place("pdet", "dll_phase_detector", {"ckd0": "ckd0", "ckd90": "ckd90", "ckd225": "ckd225",
                                                                 "ckd315": "ckd315", "swap": "vss", "strobe": "vss",
                                                                 "up": "pdet_up", "vdd": "vdd", "vss": "vss"}))
    if netlist.has("dll_duty_detector"):
        lines.append(netlist.place("ddet", "dll_duty_detector", {"ckd0": "ckd0", "ckd225": "ckd225", "tap_sel": "vss",
                                                                "swap": "vss", "strobe": "vss", "high": "ddet_high",
                                                                "vdd": "vdd", "vss": "vss"}))
    if netlist.has("dll_duty_detector_load"):
        for tap in ("ckd90", "ckd315"):
            lines.append(netlist.place(f"dload_{tap}", "dll_duty_detector_load", {"tap": tap, "vdd": "vdd", "vss": "vss"}))
    return lines


def tap_edges(waves, vdd, start):
    """Rising edges of the eight phases after start; phase k is 45 degrees times k."""
    t = waves["time"]
    half = vdd / 2
    edges = {}

    # A tap's rising edge gives its own phase and its falling edge the complement's, 180 degrees on.
    for tap, own_phase in (("ckd0", 0), ("ckd225", 5), ("ckd90", 2), ("ckd315", 7)):
        edges[own_phase] = crossings(t, waves[f"v({tap})"], half, True)
        edges[(own_phase + 4) % 8] = crossings(t, waves[f"v({tap})"], half, False)
    return {phase: times[times > start] for phase, times in edges.items()}


def high_time_error(t, v, level, start, stop=None):
    """Mean high time minus half a period over the whole periods between start and stop."""
    rises = crossings(t, v, level, True)
    falls = crossings(t, v, level, False)
    rises = rises[(rises > start) & (rises < (stop if stop is not None else t[-1]))]
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] < rise + PERIOD:
            highs.append(later[0] - rise)
    if len(highs) < 2:
        raise DesignFailure("too few clock periods to measure duty")
    return float(np.mean(highs) - PERIOD / 2)


def stage_delay(waves, vdd, start):
    """Mean stage delay from CKD0's rising edge to CKD315's falling edge, three stages."""
    edges = tap_edges(waves, vdd, start)
    first, last = edges[0], edges[3]
    delays = []
    for rise in first[:-1]:
        later = last[last > rise]
        if later.size:
            delays.append((later[0] - rise) / 3)
    if not delays:
        raise DesignFailure("no tap edges to measure the stage delay")
    return float(np.mean(delays))


def dll_figures(run, vdd):
    """Stage delay and duties of an open-loop run; the delay is None when a tap has lost its swing or its shape."""
    waves = measure.read_columns(run / "waves.txt", ["time", "v(ck_in)", "v(ckd0)", "v(ckd225)", "v(ckd90)", "v(ckd315)"])
    t = waves["time"]
    start = DLL_STOP - DLL_MEASURE
    taps = ("ckd0", "ckd225", "ckd90", "ckd315")
    swing = float(np.min([np.ptp(waves[f"v({tap})"][t > start]) for tap in taps]))
    if swing < vdd / 2:
        return {"stage_s": None, "tap_swing": swing}

    # Near the slow end the duty error grows down the line until the edges no longer follow the stages, and the
    # stage delay read from CKD0 to CKD315 comes out short, so such a line counts as dead.
    duties = {tap: high_time_error(t, waves[f"v({tap})"], vdd / 2, start) for tap in taps}
    worst = max(duties, key=lambda tap: abs(duties[tap]))
    if abs(duties[worst]) > DUTY_LIMIT:
        return {"stage_s": None, "tap_swing": swing, "worst_duty_s": duties[worst], "worst_tap": worst}
    return {"stage_s": stage_delay(waves, vdd, start),
            "ckd0_duty_s": duties["ckd0"], "ckd225_duty_s": duties["ckd225"],
            "ck_in_duty_s": high_time_error(t, waves["v(ck_in)"], vdd / 2, start),
            "tap_swing": swing}


def delay_table(points):
    """Stage delay at every code, interpolated linearly in 1/delay (the stage current).

    A code nearer a measured code whose taps lost their swing than any working one gets 3T/8, the edge of the
    detector's range, so the plant shows the line as unusable there.
    """
    live = {code: delay for code, delay in points.items() if delay is not None}
    if not live:
        raise DesignFailure("the delay line keeps no tap swing at any measured code")
    codes = np.array(sorted(live))
    rates = np.array([1 / live[code] for code in codes])
    every = np.arange(512)
    table = 1 / np.interp(every, codes, rates)

    # Below the slowest working code the current keeps falling with the slope of the two slowest, because a flat
    # table there would hold the phase detector's swapped crossing at the dead codes.
    if codes.size >= 2 and rates[1] > rates[0]:
        slope = (rates[1] - rates[0]) / (codes[1] - codes[0])
        below = every < codes[0]
        table[below] = 1 / np.maximum(rates[0] + slope * (every[below] - codes[0]), 1 / DEAD_STAGE)
    measured = np.array(sorted(points))
    nearest = measured[np.argmin(np.abs(np.arange(512)[:, None] - measured[None, :]), axis=1)]
    dead = np.array([points[code] is None for code in nearest])
    return np.where(dead, DEAD_STAGE, table)


def live_codes(table):
    return [code for code, delay in enumerate(table) if delay < DEAD_STAGE]


def trained_point(line, balance):
    """ck_in duty and balance code that null CKD225 and CKD0 on the line of the open-loop runs, where the
    training will take them."""
    ck_in = float(np.clip(-(line["ckd225_duty_s"] - line["ck_in_duty_s"]), -PERIOD / 8, PERIOD / 8))
    if not balance:
        return ck_in, 16
    low, high = sorted(balance)
    per_code = (balance[high]["ckd0_duty_s"] - balance[low]["ckd0_duty_s"]) / (high - low)
    ckd0 = -ck_in + line["ckd0_duty_s"] + line["ck_in_duty_s"]
    code = 16 if per_code == 0 else int(np.clip(round(16 - ckd0 / per_code), 0, 31))
    return ck_in, code


def unbracketed_code(points):
    """When even the slowest working code is shorter than T/8, the crossing lies between it and the dead code below
    it: the code there where the stage current, taken linear in code from the two slowest working codes, gives T/8.
    Else None."""
    live = sorted(code for code, delay in points.items() if delay is not None)
    if len(live) < 2 or points[live[0]] >= STAGE_TARGET:
        return None
    below = [code for code, delay in points.items() if delay is None and code < live[0]]
    if not below or live[0] - max(below) < 2:
        return None
    first, second = live[0], live[1]
    slope = (1 / points[second] - 1 / points[first]) / (second - first)
    code = first + (1 / STAGE_TARGET - 1 / points[first]) / slope if slope > 0 else (max(below) + first) / 2
    return int(np.clip(round(code), max(below) + 1, first - 1))


def lock_code(table):
    """Code whose stage delay is nearest T/8, among the codes where the line works."""
    live = live_codes(table)
    return int(live[int(np.argmin(np.abs(np.asarray(table)[live] - STAGE_TARGET)))])


# Clock chain, read-clock pin to the sampling clocks

def rck_front(settings, netlist, codes, duty_code, vref_ck, stop, title):
    """DRAM read clock through the channel into the pin, its one-leg termination and the receiver."""
    vdd = settings["vdd"]
    lines = preamble(title, settings)

    # Start the DRAM clock at its mid-level, so the receiver's coupling node starts near its running bias.
    clock = stimulus.clock_pwl(PERIOD, EDGE, 0, vdd, CHAIN_START, stop).split()
    points = [(float(clock[i]), float(clock[i + 1])) for i in range(0, len(clock), 2)]
    points = [(0.0, vdd / 2), (CHAIN_START - PERIOD / 2, vdd / 2), (CHAIN_START - PERIOD / 2 + EDGE, 0.0)] + [p for p in points if p[0] >= CHAIN_START]
    lines.append("vrck_drive rck_drive 0 pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")")
    lines += ["xdram_rck rck_pad rck_drive dram_model", "xch_rck rck rck_pad channel"]
    lines += pin_nodeset("{0.58*vdd}", ("rck_core", "rck", "rck_pad"))

    # Terminate the pin with one pull-up leg at the calibrated code, the rest and the pull-downs off.
    lines.append(netlist.place("pad_rck", "pad_esd", {"pad": "rck", "core": "rck_core", "vdd": "vdd", "vss": "vss"}))
    up, down = {"pad": "rck_core", "vdd": "vdd", "vss": "vss"}, {"pad": "rck_core", "vdd": "vdd", "vss": "vss"}
    bits = bits_of(codes["pu_code"], 6)
    for leg in range(5):
        for finger in range(7):
            on = leg == 0 and (finger == 0 or bits[finger - 1])
            up[f"pug{leg}_{finger}"] = "vss" if on else "vdd"
            down[f"pdg{leg}_{finger}"] = "vss"
    lines.append(netlist.place("rck_pu", "odt_pullup", up))
    lines.append(netlist.place("rck_pd", "tx_pulldown", down))

    # Take vref_ck from a source behind the ladder's tap resistance.
    lines += [f"vref_tap vref_tap 0 {vref_ck:.6g}", "rref_tap vref_tap vref_ck 2k $ ladder tap estimate"]
    bus, nets = tie("duty", duty_code, 6)
    lines += bus
    lines.append(netlist.place("rck", "rck_receiver", {**nets, "rck": "rck_core", "vref_ck": "vref_ck", "en": "vdd",
                                                       "ck_in": "ck_in", "vdd": "vdd", "vss": "vss"}))
    return lines


def rck_deck(settings, netlist, codes, duty_code, vref_ck):
    """Receiver alone, long enough for its coupling node to settle, loaded by an unbiased delay line."""
    lines = rck_front(settings, netlist, codes, duty_code, vref_ck, RCK_STOP, f"Read clock receiver at duty code {duty_code}")
    bus, nets = tie("balance", 16, 5)
    lines += bus
    lines.append(netlist.place("dll", "dll_delay_line", {**nets, "ck_in": "ck_in", "vbn": "vss", "vbp": "vdd", "ckd0": "ckd0",
                                                         "ckd225": "ckd225", "ckd90": "ckd90", "ckd315": "ckd315",
                                                         "ckd180": "ckd180", "vdd": "vdd", "vss": "vss"}))
    return transient(lines, 2e-12, RCK_STOP, 10e-12, ["v(ck_in)"])


def chain_deck(settings, netlist, lock, ck_in_duty, balance):
    """DLL at the lock code, phase select and trim at code 0, with their loads, its input duty and balance near the
    trained ones."""
    lines = preamble("Read clock chain", settings, channel=False)
    bus, nets = tie("code", lock, 9)
    lines += bus
    lines.append(netlist.place("dac", "dll_bias_dac", {**nets, "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "vss"}))

    # Drive ck_in from a source rather than the receiver, because the receiver's duty settles over tens of ns
    # and the phase select's delay at slow follows the tap duty by up to 2 ps a ps.
    lines += [f"vclock clock_source 0 pwl({duty_clock_pwl(settings['vdd'], PERIOD / 2 + ck_in_duty, CHAIN_STOP)})",
              "rclock clock_source ck_in 50"]
    lines += tap_loads(netlist, balance)
    lines += sampling_clocks(netlist, phase=0, trim=0)
    probes = ["v(ck_in)", "v(ckd0)", "v(ckd225)", "v(ckd90)", "v(ckd315)", "v(ck)"]
    return transient(lines, 2e-12, CHAIN_STOP, 10e-12, probes)


def sampling_clocks(netlist, phase=None, trim=None, lumped=False):
    """Phase select, trim and the sampling clocks' loads; fixed codes when given, else driven nets."""
    lines, select, trims = [], {}, {}
    if phase is not None:
        bus, select = tie("sel", phase, 3, names="phase")
        lines += bus + ["vck_en ck_en 0 {vdd}"]
    else:
        select = {f"sel{bit}": f"phase{bit}" for bit in range(3)}
    if trim is not None:
        bus, trims = tie("trim", trim, 4)
        lines += bus
    else:
        trims = {f"trim{bit}": f"trim{bit}" for bit in range(4)}
    taps = {tap: tap for tap in ("ckd0", "ckd90", "ckd225", "ckd315")}
    lines.append(netlist.place("sel", "phase_select", {**taps, **select, "ck_en": "ck_en", "ckp": "ckp", "ckn": "ckn",
                                                       "vdd": "vdd", "vss": "vss"}))
    lines.append(netlist.place("trim", "clock_trim", {**trims, "ckp": "ckp", "ckn": "ckn", "vbn": "vbn", "vbp": "vbp",
                                                      "ck": "ck", "ckb": "ckb", "vdd": "vdd", "vss": "vss"}))

    # Lump the clock loads where only delay differences are taken, because the deserialiser alone costs 60 % of such a run.
    if lumped:
        return lines + ["cload_ck ck vss 60f $ two slicer clock inputs and the deserialiser's clock pins, estimate",
                        "cload_ckb ckb vss 60f $ two slicer clock inputs and the deserialiser's clock pins, estimate"]

    # Four slicers and the deserialiser load the sampling clocks as in the lane.
    lines += ["vdq_idle dq_idle 0 {0.75*vdd}", "vth_idle vth_idle 0 {0.75*vdd}"]
    for name, clock in (("eh", "ck"), ("el", "ck"), ("oh", "ckb"), ("ol", "ckb")):
        lines.append(netlist.place(f"sa_{name}", "strongarm", {"inp": "dq_idle", "inn": "vth_idle", "clk": clock,
                                                              "outp": f"sa_{name}_p", "outn": f"sa_{name}_n",
                                                              "vdd": "vdd", "vss": "vss"}))
    nets = {"d_even": "vss", "d_odd": "vss", "ck": "ck", "ckb": "ckb", "rst_n": "vdd", "ck250_rx": "ck250_rx",
            "vdd": "vdd", "vss": "vss", **{f"q{bit}": f"q{bit}" for bit in range(8)}}
    lines.append(netlist.place("des", "rx_deserializer", nets))
    return lines


def rck_figures(run, vdd):
    """Delay of ck_in's rising and falling edges from the DRAM's rising launch edge, and the drift of the duty."""
    waves = measure.read_columns(run / "waves.txt", ["time", "v(ck_in)"])
    t, v = waves["time"], waves["v(ck_in)"]
    start = RCK_STOP - RCK_MEASURE
    launches = CHAIN_START + PERIOD * np.arange(int((RCK_STOP - CHAIN_START) / PERIOD) + 1)

    def delay(times, sources):
        times = times[times > start]
        if times.size < 2:
            raise DesignFailure(f"{run}: too few ck_in edges to measure")
        return float(np.mean([time - sources[sources <= time][-1] for time in times]))

    # Take falling edges from the DRAM's falling launch edges, half a period after the rising ones.
    rise = delay(crossings(t, v, vdd / 2, True), launches)
    fall = delay(crossings(t, v, vdd / 2, False), launches + PERIOD / 2)
    drift = high_time_error(t, v, vdd / 2, start - RCK_MEASURE, start) - high_time_error(t, v, vdd / 2, start)
    return {"rise_s": rise, "fall_s": fall, "duty_s": (PERIOD / 2 + fall - rise) % PERIOD - PERIOD / 2, "drift_s": drift}


def chain_figures(run, vdd):
    """Each phase's edge, and CK's at phase 0, after the ck_in edge that launched it."""
    waves = measure.read_columns(run / "waves.txt", ["time", "v(ck_in)", "v(ckd0)", "v(ckd225)", "v(ckd90)", "v(ckd315)", "v(ck)"])
    t = waves["time"]
    start = CHAIN_STOP - CHAIN_MEASURE
    edges = tap_edges(waves, vdd, start)
    every = tap_edges(waves, vdd, 0.0)
    source = {"rise": crossings(t, waves["v(ck_in)"], vdd / 2, True), "fall": crossings(t, waves["v(ck_in)"], vdd / 2, False)}

    def after(times, earlier):
        if times.size < 2 or earlier.size == 0 or earlier[0] > times[0]:
            raise DesignFailure(f"{run}: too few clock edges to measure")
        return float(np.mean([time - earlier[earlier <= time][-1] for time in times]))

    # Take CKD0's sense from ck_in by the edge that leads it by less than half a period, since one stage is short.
    ckd0 = {"rise": every[0], "fall": every[4]}
    measured = {"rise": edges[0], "fall": edges[4]}
    sense = "rise" if after(measured["rise"], source["rise"]) < PERIOD / 2 else "fall"
    other = {"rise": "fall", "fall": "rise"}
    first = {"rise": (sense, after(measured["rise"], source[sense])), "fall": (other[sense], after(measured["fall"], source[other[sense]]))}

    # Every later stage inverts, so a tap an even count of stages on rises after CKD0 rises.
    stages = {0: 0, 5: 1, 2: 2, 7: 3}
    offsets, polarity = {}, {}
    for phase in range(8):
        own = phase if phase in stages else (phase + 4) % 8
        cause = "rise" if (stages[own] % 2 == 0) == (phase == own) else "fall"
        polarity[phase], lead = first[cause]
        offsets[phase] = lead + after(edges[phase], ckd0[cause])
    ck = crossings(t, waves["v(ck)"], vdd / 2)
    ck_offset = after(ck[ck > start], ckd0["rise"])
    swing = float(np.min([np.ptp(waves[f"v({tap})"][t > start]) for tap in ("ckd0", "ckd225", "ckd90", "ckd315")]))
    return {"offset_s": [offsets[phase] for phase in range(8)], "polarity": [polarity[phase] for phase in range(8)],
            "ck_offset_s": ck_offset, "swing": swing}


# Phase select and trim with the DLL's bias, taps from sources

def source_taps(settings, netlist, lock, stop, title):
    """Bias DAC at the lock code and four taps driven from sources."""
    vdd = settings["vdd"]
    lines = preamble(title, settings, channel=False)
    bus, nets = tie("code", lock, 9)
    lines += bus
    lines.append(netlist.place("dac", "dll_bias_dac", {**nets, "vbn": "vbn", "vbp": "vbp", "vdd": "vdd", "vss": "vss"}))
    lines += ["cw_vbn vbn vss 30f $ 150 um bias route across the byte", "cw_vbp vbp vss 30f $ 150 um bias route across the byte"]

    # Drive the taps from ramps 125 ps apart behind 1 kohm, close to a starved stage's edge.
    for tap, phase in (("ckd0", 0), ("ckd225", 5), ("ckd90", 2), ("ckd315", 7)):
        lines.append(f"vsrc_{tap} src_{tap} 0 pwl({stimulus.clock_pwl(PERIOD, TAP_EDGE, 0, vdd, tap_source_rise(phase), stop)})")
        lines += [f"rsrc_{tap} src_{tap} {tap} 1k", f"cbyte_{tap} {tap} vss 50f $ eight pins and 150 um"]
    return lines


def trim_deck(settings, netlist, lock):
    vdd = settings["vdd"]
    stop = trim_stop()
    lines = source_taps(settings, netlist, lock, stop, "Phase select and trim against code")

    # Step the trim code at phase 0, then the phase at trim 0.
    # The enable retiming may swallow a pulse at a phase change, so only each slot's end is measured.
    selects, trims = {bit: [(0.0, 0.0)] for bit in range(3)}, {bit: [(0.0, 0.0)] for bit in range(4)}
    for kind, code, begin in trim_slots():
        changes = trims if kind == "trim" else selects
        for bit in changes:
            level = vdd * ((code >> bit) & 1)
            changes[bit] += [(begin + 0.2e-9, changes[bit][-1][1]), (begin + 0.24e-9, level)]
        if kind == "phase" and code == 0:
            for bit in trims:
                trims[bit] += [(begin + 0.2e-9, trims[bit][-1][1]), (begin + 0.24e-9, 0.0)]

    def source(name, points):
        return f"v{name} {name} 0 pwl(" + " ".join(f"{t:.12g} {v:.6g}" for t, v in points) + ")"

    lines.append("vck_en ck_en 0 {vdd}")
    lines += [source(f"phase{bit}", selects[bit]) for bit in range(3)]
    lines += [source(f"trim{bit}", trims[bit]) for bit in range(4)]
    lines += sampling_clocks(netlist, lumped=True)
    # KLU only here: with it the open-loop run at code 0 at fast hit a power overflow in a device expression
    # on its way to the operating point, which the log reports as an error.
    return transient(lines, 2e-12, stop, 10e-12, ["v(ck)", "v(ckb)"], options="method=gear reltol=1e-3 klu")


def tap_source_rise(phase):
    """Launch of a tap source's rising edge, so that its mid-level crossing sits at 45 degrees times phase."""
    rise = 0.2e-9 + phase * PERIOD / 8 - TAP_EDGE / 2
    return rise % PERIOD if phase in (5, 7) else rise


def trim_slots():
    slots = [("trim", code, TRIM_SLOT * (code + 1)) for code in range(16)]
    return slots + [("phase", phase, TRIM_SLOT * 17 + PHASE_SLOT * phase) for phase in range(8)]


def trim_stop():
    return 17 * TRIM_SLOT + 8 * PHASE_SLOT


def trim_figures(run, vdd):
    """CK delay from the selected tap's crossing for each phase at trim 0, and for each trim code at phase 0."""
    waves = measure.read_columns(run / "waves.txt", ["time", "v(ck)", "v(ckb)"])
    ck = crossings(waves["time"], waves["v(ck)"], vdd / 2)
    phases, trims = [None] * 8, [None] * 16

    def slot_delay(begin, end, phase):
        times = ck[(ck > begin) & (ck < end)]
        if times.size < 1:
            raise DesignFailure(f"{run}: no CK edge between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")

        # Keep the slot's last edge alone, because the first after a change can be early while the trim loads charge.
        tap = 0.2e-9 + phase * PERIOD / 8
        return float((times[-1] - tap) % PERIOD)

    for kind, code, begin in trim_slots():
        length = PHASE_SLOT if kind == "phase" else TRIM_SLOT
        result = slot_delay(begin + length - 1.2e-9, begin + length, code if kind == "phase" else 0)
        if kind == "phase":
            phases[code] = result
        else:
            trims[code] = result

    # keep each delay on the same side of a period as phase 0
    phases = [phases[0] + ((delay - phases[0] + PERIOD / 2) % PERIOD - PERIOD / 2) for delay in phases]
    trims = [trims[0] + ((delay - trims[0] + PERIOD / 2) % PERIOD - PERIOD / 2) for delay in trims]
    return {"phase_s": phases, "trim_s": trims}


# Whole characterisation

def characterise(settings):
    """Every block simulation for the model at one corner; returns a dict of plain numbers and lists."""
    settings = normalise(settings)
    vdd = settings["vdd"]
    folder = settings["folder"] / "characterise"
    folder.mkdir(parents=True, exist_ok=True)
    settings["channel"] = rlgc.write_netlist(folder / "channel.spice").resolve()
    netlist = Netlist(settings["cells"].read_text())
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # legs at dc and the open-loop DLL
    has_balance = "balance0" in netlist.ports.get("dll_delay_line", [])
    decks = {"legs": leg_deck(settings, netlist)}
    decks.update({f"dll_code{code}": dll_deck(settings, netlist, code) for code in DLL_CODES})
    runs = simulate(folder, decks)
    zq = leg_tables(runs["legs"][1])
    codes = {"pd_code": nearest_code(zq["pulldown_ohm"]), "pu_code": nearest_code(zq["pullup_ohm"])}
    points = {code: dll_figures(runs[f"dll_code{code}"][0], vdd)["stage_s"] for code in DLL_CODES}
    dead = [code for code, delay in points.items() if delay is None]
    if dead:
        print(f"characterise: the delay line loses its tap swing or shape at codes {dead}", flush=True)
    live = sorted(code for code in points if points[code] is not None)
    if any(points[low] <= points[high] for low, high in zip(live, live[1:])):
        print("characterise: the stage delay does not fall with code: " + ", ".join(f"{code}: {points[code] * 1e12:.1f} ps" for code in live), flush=True)

    # refine near the lock, at the balance codes too
    guess = unbracketed_code(points)
    if guess is not None:
        print(f"characterise: no working code reaches T/8, so code {guess} is run below the slowest one", flush=True)
    else:
        guess = lock_code(delay_table(points))
    decks = {f"dll_code{guess}": dll_deck(settings, netlist, guess)} if guess not in points else {}
    if has_balance:
        decks.update({f"dll_balance{balance}": dll_deck(settings, netlist, guess, balance) for balance in BALANCE_CODES})
    decks["read"] = read_deck(settings, netlist, codes)
    decks["noise"] = noise_deck(settings, netlist, codes)
    decks["write"] = write_deck(settings, netlist, codes)
    runs = simulate(folder, decks)
    if guess not in points:
        points[guess] = dll_figures(runs[f"dll_code{guess}"][0], vdd)["stage_s"]
    table = delay_table(points)
    lock = lock_code(table)

    # the line's own duty from the working open-loop run nearest the lock, balance 16
    nearest = min((code for code in points if points[code] is not None), key=lambda code: abs(code - lock))
    line = dll_figures(folder / f"dll_code{nearest}", vdd)
    line_duty = {"code": nearest, **{key: line[key] for key in ("ckd0_duty_s", "ckd225_duty_s", "ck_in_duty_s")}}
    balance = None
    if has_balance:
        balance = {b: dll_figures(runs[f"dll_balance{b}"][0], vdd) for b in BALANCE_CODES}
        if any(figures["stage_s"] is None for figures in balance.values()):
            raise DesignFailure(f"the delay line loses its tap swing at code {guess} with the balance trim moved")
    read = edge_responses(runs["read"][0], "v(dq_core)", vdd)
    write = edge_responses(runs["write"][0], "v(xdram.die)", vdd)
    noise_v = echoed(runs["noise"][1], ["noise_uv"])["noise_uv"] * 1e-6
    if not noise_v > 0:
        raise RuntimeError(f"the noise run gave {noise_v} V, which points at a device with negative noise")

    # Flag the kit's 5 V switch, whose fully-on thermal noise is negative, so a low figure is not trusted blindly.
    if "nfet_g5v0d10v5" in settings["cells"].read_text():
        print("characterise: the netlist holds nfet_g5v0d10v5, whose .noise reads low when fully on", flush=True)

    # receiver at two duty codes, the clock chain and the trim run
    rck_low = vdd * 48.0 / (48.0 + zq["pullup_ohm"][codes["pu_code"]])
    vref_ck = (vdd + rck_low) / 2
    decks = {f"rck_duty{code}": rck_deck(settings, netlist, codes, code, vref_ck) for code in DUTY_CODES}
    chain_point = trained_point(line_duty, balance)
    decks["chain"] = chain_deck(settings, netlist, lock, *chain_point)
    decks["trim"] = trim_deck(settings, netlist, lock)
    runs = simulate(folder, decks)
    rck = {code: rck_figures(runs[f"rck_duty{code}"][0], vdd) for code in DUTY_CODES}
    chain = chain_figures(runs["chain"][0], vdd)
    trim = trim_figures(runs["trim"][0], vdd)


    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = {"corner": settings["corner"], "vdd": vdd, "zq": zq, "zq_codes": codes,
              "dll_points_s": {str(code): value for code, value in sorted(points.items())},
              "dll_dead_codes": sorted(code for code, value in points.items() if value is None),
              "stage_delay_s": table.tolist(), "lock_code": lock, "line_duty": line_duty,
              "chain_point": {"ck_in_duty_s": chain_point[0], "balance": chain_point[1]},
              "balance": None if balance is None else {str(b): figures for b, figures in balance.items()},
              "read_edges": read, "write_edges": write, "noise_v": noise_v,
              "vref_ck": vref_ck, "rck": {str(code): figures for code, figures in rck.items()}, "chain": chain, "trim": trim,
              "run_cpu_s": dict(CPU_SECONDS), "cpu_s": round(cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime, 1)}
    (folder / "characterisation.json").write_text(json.dumps(result))
    print(f"characterise: {settings['corner']} done in {result['cpu_s']} CPU-s", flush=True)
    return result


def main():
    settings = settings_from_environment()
    if len(sys.argv) > 2 and sys.argv[1] == "--dir":
        settings["folder"] = Path(sys.argv[2]).resolve()
    try:
        result = characterise(settings)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 2
    print(f"lock_code = {result['lock_code']}")
    print(f"pu_code = {result['zq_codes']['pu_code']}")
    print(f"pd_code = {result['zq_codes']['pd_code']}")
    print(f"noise_uv = {result['noise_v'] * 1e6:.1f}")
    print(f"characterise_cpu_s = {result['cpu_s']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
