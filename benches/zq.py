#!/usr/bin/env python3
"""ZQ bench"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, spicerun, stimulus, zq_measure  # noqa: E402

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CODES = zq_measure.CODES
REFERENCE_OHM = 240.0
LOGIC_SOURCE_OHM = 500
LOGIC_EDGE = 100e-12

# comparison slot of the engine, 16 clk_core cycles of 16 ns
CLOCK_PERIOD = 16e-9
SLOT = 16 * CLOCK_PERIOD
STROBE_RISE = 8 * CLOCK_PERIOD
STROBE_WIDTH = 4 * CLOCK_PERIOD
SETTLED = STROBE_RISE - 2e-9
DECIDED = SLOT - 2e-9

# enable to first strobe: busy rises with slot 0, whose strobe comes 8 cycles in
ENABLE_LEAD = STROBE_RISE
ENABLE_AT = 20e-9
ENABLE_RECORD = 400e-9
ENABLE_TOLERANCE = 0.25e-3
ENABLE_PROBES = ("v(xzq.comp_p)", "v(xzq.comp_n)", "i(vsupply)")

LIMIT_LOW = 44.0
LIMIT_HIGH = 52.0

# Simulate only the codes whose node lies within BAND of the reference, which covers the
# strongarm's 25 mV offset limit, and the codes that the search tries on its way there.
BAND = 0.030
PASSES = 2
PROBES = ("zq_core", "zq_pad", "xzq.inner", "xzq.ref")


class BenchError(Exception):
    """A broken simulation or input, as opposed to a design that misses its figures."""


def corner_settings(corner_name=None, folder=None):
    """Corner, folder, header and cells, from signoff or for a run by hand."""
    if "SIGNOFF_DIR" in os.environ and corner_name is None:
        return {"corner": os.environ["SIGNOFF_CORNER"], "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
                "header": Path(os.environ["SIGNOFF_HEADER"]), "cells": Path(os.environ["SIGNOFF_NETLIST"]),
                "vdd": float(os.environ["SIGNOFF_VDD"])}
    corner = corner_name or os.environ.get("SIGNOFF_CORNER", "typical")
    folder = Path(folder or ROOT / "build/runs/zq" / corner).resolve()
    header, cells, vdd = spicerun.by_hand(corner, folder)
    return {"corner": corner, "folder": folder, "header": header, "cells": cells, "vdd": vdd}


def force_offset(cells, folder, offset_mv):
    """Copy of the cells with a source in series with the comparator's positive input."""
    text = cells.read_text()
    line = re.search(r"(?m)^xcomparator comp_p comp_n ", text)
    if not line:
        raise BenchError("zq_replica has no line 'xcomparator comp_p comp_n', so no offset can be forced")
    text = text.replace("xcomparator comp_p comp_n ", f"vforced comp_p_forced comp_p dc {offset_mv * 1e-3:g}\nxcomparator comp_p_forced comp_n ", 1)
    forced = folder / "cells_offset.spice"
    forced.write_text(text)
    return forced


def run_spice(folder, name, text):
    """Run one deck in the folder, returning its log."""
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    print(f"zq: running {name}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = spicerun.FATAL.search(log)
    if done.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed on {name}: {fatal[0] if fatal else done.returncode}; see {folder / name}.log")
    return log


def logic_source(name, node, levels, vdd):
    """A logic output held for each slot, with real edges behind its source resistance."""
    points = stimulus.pwl(levels, SLOT, LOGIC_EDGE, 0.0, vdd)
    return [f"v{name} {name}_source 0 pwl({points})", f"r{name} {name}_source {node} {LOGIC_SOURCE_OHM}"]


def replica_lines(settings, cells, title):
    """Title, includes and supplies of a replica deck."""
    return [title, f".include {settings['header']}", f".include {cells}", f".include {KIT_CELLS}",
            f".param vdd={settings['vdd']}", "", "vsupply vdd 0 {vdd}", "vground vss 0 0", ""]


def replica_placement():
    """The replica, the ZQ pad with its 240 ohm reference, and the decision's capture gate."""
    return ["xzq zq_core pu_code0 pu_code1 pu_code2 pu_code3 pu_code4 pu_code5 pd_code0 pd_code1 pd_code2 pd_code3 pd_code4 pd_code5"
            " step swap strobe en decision vdd vss zq_replica",
            "xpad zq_pad zq_core vdd vss pad_esd",
            f"rreference zq_pad vss {REFERENCE_OHM:g}",
            "xcapture decision vss vss vdd vdd captured sky130_fd_sc_hd__inv_1", ""]


def table_deck(settings, cells, step, pu_codes, pd_codes, swaps, output):
    """Transient of the replica stepping through one slot per comparison."""
    vdd, slots = settings["vdd"], len(swaps)
    lines = replica_lines(settings, cells, f"zq decision table, step {step}")

    # Drive the engine outputs
    for bit in range(6):
        lines += logic_source(f"pu{bit}", f"pu_code{bit}", [(code >> bit) & 1 for code in pu_codes], vdd)
        lines += logic_source(f"pd{bit}", f"pd_code{bit}", [(code >> bit) & 1 for code in pd_codes], vdd)
    lines += logic_source("step", "step", [step] * slots, vdd)
    lines += logic_source("en", "en", [1] * slots, vdd)
    lines += logic_source("swap", "swap", list(swaps), vdd)
    lines += [f"vstrobe strobe_source 0 pulse(0 {vdd} {STROBE_RISE:g} {LOGIC_EDGE:g} {LOGIC_EDGE:g} {STROBE_WIDTH - LOGIC_EDGE:g} {SLOT:g})",
              f"rstrobe strobe_source strobe {LOGIC_SOURCE_OHM}", ""]

    # Place the replica, the ZQ pad with its reference, and the sequencer's input
    lines += replica_placement()

    probes = ["v(decision)", "v(zq_core)", "v(zq_pad)", "v(xzq.inner)", "v(xzq.ref)"]
    lines += [".options reltol=1e-4 klu", f".tran 1n {slots * SLOT:g} 0 20n", ".save " + " ".join(probes),
              ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {output} " + " ".join(probes), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, vdd, slots):
    """Decision and node voltages of every slot."""
    try:
        columns = measure.read_columns(path, ["time", "v(decision)", "v(zq_core)", "v(zq_pad)", "v(xzq.inner)", "v(xzq.ref)"])
    except ValueError as error:
        raise BenchError(str(error)) from error
    time = columns["time"]
    if time[-1] < slots * SLOT * 0.999:
        raise BenchError(f"the table run stopped at {time[-1]:g} s")
    starts = np.arange(slots) * SLOT
    decision = np.interp(starts + DECIDED, time, columns["v(decision)"])

    # A decision left between the rails is a comparator that did not resolve, so report it and read it at VDD/2.
    undecided = int(np.sum(np.abs(decision - vdd / 2) < 0.25 * vdd))
    if undecided:
        print(f"zq: {undecided} decisions sit between the rails when the engine samples them", flush=True)
    sample = {name: np.interp(starts + SETTLED, time, columns[f"v({name})"]) for name in ("zq_core", "zq_pad", "xzq.inner", "xzq.ref")}
    return [int(value > vdd / 2) for value in decision], sample


def sweep_deck(settings, cells, step, pu_code):
    """Operating point of the replica at every code of one step, strobe low."""
    vdd = settings["vdd"]
    lines = replica_lines(settings, cells, f"zq node sweep, step {step}")

    # Hold the engine outputs through their source resistance
    for name in [f"pu{bit}" for bit in range(6)] + [f"pd{bit}" for bit in range(6)]:
        lines += [f"v{name} {name}_source 0 dc 0", f"r{name} {name}_source {name[:2]}_code{name[2]} {LOGIC_SOURCE_OHM}"]
    for name in ("step", "swap", "strobe"):
        lines += [f"v{name} {name}_source 0 dc 0", f"r{name} {name}_source {name} {LOGIC_SOURCE_OHM}"]
    lines += [f"ven en_source 0 dc {vdd}", f"ren en_source en {LOGIC_SOURCE_OHM}"]
    lines += [""] + replica_placement()

    # Step through the codes
    lines += [".options reltol=1e-4 klu", ".control", f"alter vstep dc = {vdd if step else 0}"]
    fixed, swept = ("pd", "pu") if step == 0 else ("pu", "pd")
    held = 32 if step == 0 else pu_code
    lines += [f"alter v{fixed}{bit} dc = {vdd if (held >> bit) & 1 else 0}" for bit in range(6)]
    for code in range(CODES):
        lines += [f"alter v{swept}{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        lines += ["op", f'echo "sweep {code} ' + " ".join(f"$&v({probe})" for probe in PROBES) + '"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(log):
    """Node voltages at each code from the sweep's log."""
    found = re.findall(r"(?m)^sweep (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", log)
    codes = [int(entry[0]) for entry in found]
    if codes != list(range(CODES)):
        raise BenchError(f"the node sweep printed codes {codes[:3]}... ({len(codes)} lines), not 0 to {CODES - 1}")
    try:
        values = [[float(value) for value in entry[1:]] for entry in found]
    except ValueError as error:
        raise BenchError(f"the node sweep printed a value that is not a number: {error}") from error
    return {probe: [row[column] for row in values] for column, probe in enumerate(PROBES)}


def sweep(settings, cells, step, pu_code=32):
    """Compared node and reference at every code, from operating points."""
    name = f"sweep_step{step}"
    return read_sweep(run_spice(settings["folder"], name, sweep_deck(settings, cells, step, pu_code)))


def predicted(nodes, step):
    """Offset-free corrected decision of each code: the compared node above the reference."""
    node = nodes["zq_core"] if step == 0 else nodes["xzq.inner"]
    return [int(volts > reference) for volts, reference in zip(node, nodes["xzq.ref"])]


def table_codes(nodes, step):
    """Codes to simulate in both swap positions for one step."""
    node = nodes["zq_core"] if step == 0 else nodes["xzq.inner"]
    return zq_measure.search_codes(zq_measure.window(node, nodes["xzq.ref"], BAND))


def tabulate(settings, cells, step, codes, pu_code=0, part=0):
    """Raw decisions of the given codes in both swap positions, code by code, and the settled nodes at each code."""
    codes = sorted(codes)
    slot_codes = [code for code in codes for _ in (0, 1)]
    swaps = [swap for _ in codes for swap in (0, 1)]
    pu_codes = slot_codes if step == 0 else [pu_code] * len(slot_codes)
    pd_codes = [32] * len(slot_codes) if step == 0 else slot_codes
    name = f"table_step{step}" + (f"_part{part}" if part else "")
    run_spice(settings["folder"], name, table_deck(settings, cells, step, pu_codes, pd_codes, swaps, f"{name}.txt"))
    decisions, sample = read_table(settings["folder"] / f"{name}.txt", settings["vdd"], len(swaps))

    # Index the table as the harness does, swap * 64 + code
    entries = {}
    for slot, (code, swap) in enumerate(zip(slot_codes, swaps)):
        entries[swap * CODES + code] = decisions[slot]
    settled = {probe: {code: float(np.mean(values[2 * index:2 * index + 2])) for index, code in enumerate(codes)}
               for probe, values in sample.items()}
    return entries, settled


def search_step(settings, cells, step, nodes, pullup_table=None, pu_code=0):
    """Tabulate one step around its crossing, then close the engine on it, adding codes it asks for."""
    folder = settings["folder"]
    codes = table_codes(nodes, step)
    print(f"zq: step {step} tabulates {len(codes)} codes in both swap positions ({2 * len(codes)} slots)", flush=True)
    table = [None] * (2 * CODES)
    per_code = {probe: list(values) for probe, values in nodes.items()}
    done = set()
    for part in range(PASSES):
        entries, settled = tabulate(settings, cells, step, codes, pu_code, part)
        for index, value in entries.items():
            table[index] = value
        for probe, values in settled.items():
            for code, volts in values.items():
                per_code[probe][code] = volts
        done |= set(codes)
        log = run_engine(folder, table, None) if step == 0 else run_engine(folder, pullup_table, table)
        try:
            missing = zq_measure.missing_entries(log)
        except ValueError as error:
            raise BenchError(str(error)) from error
        if not missing:
            return table, per_code, log, len(done)

        # Simulate the rest of the range when the search leaves the window, since its crossing then lies beyond the band
        print(f"zq: the search asked for code {missing[0][2]} outside the table, so the rest of step {step} is simulated", flush=True)
        codes = [code for code in range(CODES) if code not in done]
    raise BenchError(f"step {step}: the engine still asks for codes after {PASSES} tables")


def run_engine(folder, pullup_table, pulldown_table=None):
    """The RTL search in Icarus against the tables."""
    simulation = folder / "zq_search.vvp"
    if not simulation.exists():
        try:
            subprocess.run(["iverilog", "-g2012", "-o", str(simulation), str(ROOT / "benches/zq_search.sv"), str(ROOT / "rtl/zq_cal.sv")],
                           check=True, capture_output=True, text=True)
        except (OSError, subprocess.CalledProcessError) as error:
            raise BenchError(f"iverilog failed: {getattr(error, 'stderr', error)}") from error
    arguments = ["vvp", "-n", str(simulation)]
    for name, table in (("pullup", pullup_table), ("pulldown", pulldown_table)):
        if table is not None:
            (folder / f"{name}_table.txt").write_text("".join("x\n" if value is None else f"{value}\n" for value in table))
            arguments.append(f"+{name}={folder / f'{name}_table.txt'}")
    done = subprocess.run(arguments, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"zq_search_{'both' if pulldown_table else 'pullup'}.log").write_text(log)
    if done.returncode != 0 or "FATAL" in log:
        raise BenchError(f"zq_search failed: {log.strip().splitlines()[-1] if log.strip() else done.returncode}")
    return log


def enable_deck(settings, cells, output):
    """Replica at the engine's first trial code while en rises, strobe held low."""
    vdd = settings["vdd"]
    lines = replica_lines(settings, cells, "zq replica enable")

    # Hold the first comparison's inputs, then raise en with a real edge
    for bit in range(6):
        level = vdd if (32 >> bit) & 1 else 0
        lines += [f"vpu{bit} pu{bit}_source 0 dc {level}", f"rpu{bit} pu{bit}_source pu_code{bit} {LOGIC_SOURCE_OHM}",
                  f"vpd{bit} pd{bit}_source 0 dc {level}", f"rpd{bit} pd{bit}_source pd_code{bit} {LOGIC_SOURCE_OHM}"]
    for name in ("step", "swap", "strobe"):
        lines += [f"v{name} {name}_source 0 dc 0", f"r{name} {name}_source {name} {LOGIC_SOURCE_OHM}"]
    lines += [f"ven en_source 0 pwl(0 0 {ENABLE_AT:g} 0 {ENABLE_AT + LOGIC_EDGE:g} {vdd})",
              f"ren en_source en {LOGIC_SOURCE_OHM}", ""]
    lines += replica_placement()

    # Start the decision latch in a held state, since an operating point can leave it balanced and drawing crossbar current
    lines += [f".ic v(xzq.held)=0 v(xzq.held_b)={vdd}", ""]
    lines += [".options reltol=1e-4 klu", f".tran 0.1n {ENABLE_AT + ENABLE_RECORD:g} 0 0.5n", ".save " + " ".join(ENABLE_PROBES),
              ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {output} " + " ".join(ENABLE_PROBES),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def enable_figures(settings, cells, name="enable"):
    """Supply current with en low and high, and the comparator inputs' settling after en rises."""
    run_spice(settings["folder"], name, enable_deck(settings, cells, f"{name}.txt"))
    try:
        columns = measure.read_columns(settings["folder"] / f"{name}.txt", ("time",) + ENABLE_PROBES)
    except ValueError as error:
        raise BenchError(str(error)) from error
    time = columns["time"]
    if time[-1] < (ENABLE_AT + ENABLE_RECORD) * 0.999:
        raise BenchError(f"the enable run stopped at {time[-1]:g} s")
    supply = -columns["i(vsupply)"]
    difference = columns["v(xzq.comp_p)"] - columns["v(xzq.comp_n)"]
    try:
        settle = zq_measure.settling_time(time, difference, ENABLE_AT, ENABLE_TOLERANCE)
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error
    if settle is None:
        print(f"zq: the comparator inputs do not settle within {ENABLE_RECORD * 1e9:g} ns of en rising", flush=True)
        settle = ENABLE_RECORD
    return {"replica_off_ua": 1e6 * float(np.interp(ENABLE_AT / 2, time, supply)),
            "replica_on_ma": 1e3 * float(supply[-1]),
            "enable_settle_ns": 1e9 * settle,
            "enable_margin_ns": 1e9 * (ENABLE_LEAD - settle)}


def impedance_deck(settings, cells, pu_code, pd_code):
    """Lane predriver, legs and pad with the pad held at VDD/2, in driver mode and then in ODT mode."""
    vdd = settings["vdd"]
    pd = " ".join("high" if (pd_code >> bit) & 1 else "vss" for bit in range(6))
    pu = " ".join("high" if (pu_code >> bit) & 1 else "vss" for bit in range(6))
    pdg = " ".join(f"pdg{leg}_{finger}" for leg in range(5) for finger in range(7))
    pug = " ".join(f"pug{leg}_{finger}" for leg in range(5) for finger in range(7))
    lines = ["zq pad impedance", f".include {settings['header']}", f".include {cells}", f".param vdd={vdd}", "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", "vhigh high 0 {vdd}", f"vdrive drive 0 dc {vdd}", "vodt odt 0 dc 0", "",
             f"xpre vss drive odt {pd} {pu} high high high high high odt odt odt odt odt {pdg} {pug} vdd vss tx_predriver",
             f"xdown core {pdg} vdd vss tx_pulldown",
             f"xup core {pug} vdd vss odt_pullup",
             "xpad pad core vdd vss pad_esd",
             "vpad pad 0 {vdd/2}", ""]

    # Measure both modes on one netlist, because ngspice's expansion time grows faster than the netlist
    lines += [".control", "op",
              "let pulldown_amps = -i(vpad)", "let pad_drv = v(pad)", "let supply = v(vdd)",
              'echo "pulldown_amps $&pulldown_amps"', 'echo "pad_drv $&pad_drv"', 'echo "supply $&supply"',
              "alter vdrive dc = 0", f"alter vodt dc = {vdd}", "op",
              "let odt_amps = i(vpad)", "let pad_odt = v(pad)",
              'echo "odt_amps $&odt_amps"', 'echo "pad_odt $&pad_odt"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pad_impedance(settings, cells, pu_code, pd_code, name="impedance"):
    """Driver pull-down and ODT as large-signal V/I at VDD/2."""
    log = run_spice(settings["folder"], name, impedance_deck(settings, cells, pu_code, pd_code))
    found = re.findall(r"(?m)^(pulldown_amps|odt_amps|pad_drv|pad_odt|supply) (\S+)\s*$", log)
    names = [key for key, _ in found]
    if sorted(names) != sorted(set(names)):
        raise BenchError(f"{name}: a value was printed twice")
    found = dict(found)
    try:
        values = {key: float(found[key]) for key in ("pulldown_amps", "odt_amps", "pad_drv", "pad_odt", "supply")}
    except (KeyError, ValueError) as error:
        raise BenchError(f"{name}: unreadable operating point ({error})") from error
    try:
        return (zq_measure.impedance(values["pad_drv"], values["pulldown_amps"]),
                zq_measure.impedance(values["supply"] - values["pad_odt"], values["odt_amps"]))
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from error


def leg_figures(vdd, per_code, pullup_table, pulldown_table, pu_code, pd_code):
    """Resistances of the replica legs at each code, the swapped-pair residual and the codes' own error."""
    figures = {}

    # Compare the pull-up with the reference, from the pad voltage
    pad = per_code["zq_pad"]
    pullup_ohm = [REFERENCE_OHM * (vdd - volts) / volts for volts in pad]
    pair = zq_measure.pair_summary(pullup_table, rising=True)
    figures["pullup_normal_boundary"] = pair["normal"]
    figures["pullup_swapped_boundary"] = pair["swapped"]
    figures["pullup_residual_pct"] = 100 * (zq_measure.interpolate(pullup_ohm, pair["mean"]) / REFERENCE_OHM - 1)
    figures["pullup_error_pct"] = 100 * (pullup_ohm[pu_code] / REFERENCE_OHM - 1)
    core = per_code["zq_core"]
    figures["comparator_offset_mv"] = 1000 * (zq_measure.interpolate(core, pair["normal"]) - zq_measure.interpolate(core, pair["swapped"])) / 2
    if pulldown_table is None:
        return figures, pullup_ohm

    # Compare the pull-down with the copy, from the inner node
    inner = per_code["xzq.inner"]
    ratio = [volts / (vdd - volts) for volts in inner]
    pair = zq_measure.pair_summary(pulldown_table, rising=False)
    figures["pulldown_normal_boundary"] = pair["normal"]
    figures["pulldown_swapped_boundary"] = pair["swapped"]
    figures["pulldown_residual_pct"] = 100 * (zq_measure.interpolate(ratio, pair["mean"]) - 1)
    figures["pulldown_error_pct"] = 100 * (ratio[pd_code] * pullup_ohm[pu_code] / REFERENCE_OHM - 1)
    return figures, pullup_ohm


def calibrate(settings, cells):
    """Tabulate around each crossing, search and return the engine's result with the replica's figures."""
    vdd = settings["vdd"]

    # Pull-up against the reference
    nodes = sweep(settings, cells, 0)
    pullup_partial, per_code, log, pullup_codes = search_step(settings, cells, 0, nodes)
    pullup_table = zq_measure.filled_table(pullup_partial, predicted(nodes, 0))
    carried = zq_measure.pullup_code(log)
    pulldown_table, pulldown_codes = None, 0

    # Pull-down against the copy at the pull-up code found
    if carried is not None:
        print(f"zq: pull-up search ended on code {carried}", flush=True)
        nodes = sweep(settings, cells, 1, carried)
        pulldown_partial, inner_per_code, log, pulldown_codes = search_step(settings, cells, 1, nodes, pullup_partial, carried)
        pulldown_table = zq_measure.filled_table(pulldown_partial, predicted(nodes, 1))
        per_code["xzq.inner"] = inner_per_code["xzq.inner"]
    else:
        print("zq: the engine stopped before the pull-down step", flush=True)
    try:
        result = zq_measure.engine_result(log)
    except ValueError as error:
        raise BenchError(str(error)) from error
    figures, _ = leg_figures(vdd, per_code, pullup_table, pulldown_table, result["pu_code"], result["pd_code"])
    figures["table_slots"] = 2 * (pullup_codes + pulldown_codes)
    return result, figures


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bench(arguments):
    settings = corner_settings(arguments.corner, arguments.dir)
    cells = settings["cells"]
    if arguments.offset_mv:
        cells = force_offset(cells, settings["folder"], arguments.offset_mv)
        print(f"zq: comparator offset forced to {arguments.offset_mv:g} mV", flush=True)
    print(f"zq: corner {settings['corner']} in {settings['folder']}", flush=True)

    # Search, or take the codes given
    if arguments.codes:
        result = {"done": 1, "fail": 0, "pu_code": arguments.codes[0], "pd_code": arguments.codes[1]}
        figures = {}
    else:
        result, figures = calibrate(settings, cells)

    # Measure the pad at the codes the engine left
    pulldown_ohm, odt_ohm = pad_impedance(settings, cells, result["pu_code"], result["pd_code"])

    # Check the replica's enable
    figures |= enable_figures(settings, cells)
    out = {"pu_code": result["pu_code"], "pd_code": result["pd_code"], "done": result["done"], "fail": result["fail"],
           "pulldown_ohm": pulldown_ohm, "odt_ohm": odt_ohm}
    if "pulldown_residual_pct" in figures:
        out["residual_pct"] = max(abs(figures["pullup_residual_pct"]), abs(figures["pulldown_residual_pct"]))
    elif figures:
        print("zq: no pull-down step, so the residual is taken as the whole pull-up range", flush=True)
        out["residual_pct"] = 100.0
    out |= figures
    if "comparisons" in result:
        out["comparisons"] = result["comparisons"]
    return out


def drift(arguments):
    """Calibrate at one corner, then measure the pad at another with the same codes."""
    folder = Path(arguments.dir or ROOT / "build/runs/zq/drift").resolve()
    cold = corner_settings(arguments.calibrate_at, folder / arguments.calibrate_at)
    result, _ = calibrate(cold, cold["cells"])
    cold_pulldown, cold_odt = pad_impedance(cold, cold["cells"], result["pu_code"], result["pd_code"])
    hot = corner_settings(arguments.measure_at, folder / arguments.measure_at)
    hot_pulldown, hot_odt = pad_impedance(hot, hot["cells"], result["pu_code"], result["pd_code"])
    span = spicerun.CORNERS[arguments.measure_at]["temp"] - spicerun.CORNERS[arguments.calibrate_at]["temp"]
    figures = {"pu_code": result["pu_code"], "pd_code": result["pd_code"],
               "pulldown_ohm_calibrated": cold_pulldown, "odt_ohm_calibrated": cold_odt,
               "pulldown_ohm_moved": hot_pulldown, "odt_ohm_moved": hot_odt,
               "pulldown_drift_pct": 100 * (hot_pulldown / cold_pulldown - 1), "odt_drift_pct": 100 * (hot_odt / cold_odt - 1)}

    # Find the temperature step that the window leaves after calibration
    for name in ("pulldown", "odt"):
        calibrated, moved = figures[f"{name}_ohm_calibrated"], figures[f"{name}_ohm_moved"]
        per_degree = (moved - calibrated) / span
        room = (LIMIT_HIGH - calibrated) if per_degree > 0 else (calibrated - LIMIT_LOW)
        figures[f"{name}_ohm_per_c"] = per_degree
        figures[f"{name}_allowed_step_c"] = room / abs(per_degree) if per_degree else float("inf")
    return figures


def main():
    parser = argparse.ArgumentParser(description="ZQ search on the transistor comparator, then the pad impedance")
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), help="corner for a run by hand (default: signoff's)")
    parser.add_argument("--dir", help="run folder for a run by hand")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="force a comparator offset, review runs only")
    parser.add_argument("--codes", type=int, nargs=2, metavar=("PU", "PD"), help="measure the pad at these codes, no search")
    parser.add_argument("--calibrate-at", choices=sorted(spicerun.CORNERS), help="calibrate here and measure at --measure-at")
    parser.add_argument("--measure-at", choices=sorted(spicerun.CORNERS))
    arguments = parser.parse_args()
    if bool(arguments.calibrate_at) != bool(arguments.measure_at):
        parser.error("--calibrate-at and --measure-at go together")
    if arguments.codes and not all(0 <= code < CODES for code in arguments.codes):
        parser.error("codes run from 0 to 63")

    try:
        figures = drift(arguments) if arguments.calibrate_at else bench(arguments)
    except BenchError as error:
        print(f"zq: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
