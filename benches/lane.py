#!/usr/bin/env python3
"""Lane bench"""

import os
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure, plots, spicerun, stimulus  # noqa: E402
from channel import rlgc  # noqa: E402

UI = 500e-12
BITS = 127
EDGE = 80e-12
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# write run timing, seconds
TX_RESET_RELEASE = 4.3e-9
WORD_PERIOD = 4e-9
FIRST_WORD_EDGE = 8e-9
IDLE_WORDS = 2
WRITE_WORDS = 16
WRITE_STOP = 88e-9

# read run timing, seconds
RX_RESET_RELEASE = 18e-9
READ_START = 25e-9
READ_STOP = READ_START + BITS * UI + 14e-9

WRITE_SUPPLIES = ["vdd_tx", "vdd_drv", "vdd_rx"]
READ_SUPPLIES = ["vdd_tx", "vdd_drv", "vdd_rx", "vdd_clk", "vdd_rckterm"]


def corner_settings():
    """Corner, folder, header and cells, from signoff or for a run by hand."""
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = ROOT / "build/runs/lane" / corner
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spicerun.header(corner))
        cells = folder / "cells.spice"
        cells.write_text("\n".join(path.read_text() for path in sorted(ROOT.glob("circuits/*/*.spice"))))
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        vdd = spicerun.CORNERS[corner]["vdd"]
    return corner, folder, header, cells, vdd


def load_codes(corner):
    """Lane codes for the corner, falling back to the typical ones."""
    table = tomllib.loads((ROOT / "benches/codes.toml").read_text())
    return table.get(corner, table["typical"]), table["ladder"]


def bus(name, value, width):
    """Tie lines for one code bus."""
    return [f"v{name}{bit} {name}{bit} 0 {{vdd*{(value >> bit) & 1}}}" for bit in range(width)]


def leg_codes(codes):
    """Leg codes and enables, shared by both runs."""
    lines = bus("pd_code", codes["pd_code"], 6) + bus("pu_code", codes["pu_code"], 6)
    return lines + bus("leg_en", codes["leg_en"], 5) + bus("odt_leg_en", codes["odt_leg_en"], 5)


def write_pattern():
    """Bits of the write burst, idle ones around the PRBS."""
    prbs = stimulus.prbs7(BITS, seed=0x7F)
    bits = [1] * (8 * IDLE_WORDS) + list(prbs) + [1] * (8 * WRITE_WORDS - BITS) + [1] * 16
    return prbs, bits


def read_pattern():
    """Bits of the read burst."""
    return stimulus.prbs7(BITS, seed=0x35)


def preamble(title, vdd, header, cells, fragment, channel_file, supplies):
    """Includes, supplies ramped from zero and the DRAM's channel."""
    lines = [title, f".include {header}", f".include {cells}", f".include {ROOT}/circuits/{fragment}",
             f".include {KIT_CELLS}", f".include {ROOT}/benches/dram_model.spice", f".include {ROOT}/benches/sources.spice",
             f".include {channel_file}", f".param vdd={vdd}", ""]

    # supplies
    lines += [f"v{name} {name} 0 {{vdd}}" for name in supplies + ["vdd_bench"]] + ["vvss vss 0 0"]
    lines += ["xdram dram_pad dram_drive dram_model", "xch_dq dq dram_pad channel"]
    return lines


def finish(lines, stop, probes):
    """Transient, saved vectors and the text dump."""
    lines += ["", ".options method=gear reltol=1e-3 klu", f".tran 2p {stop} 0 10p", ".save " + " ".join(probes),
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt " + " ".join(probes),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_deck(vdd, header, cells, codes, channel_file):
    """The write burst: serialiser to the DRAM pad, with the DRAM terminating."""
    _, write_bits = write_pattern()
    words = [write_bits[index:index + 8] for index in range(0, len(write_bits), 8)]
    lines = preamble("nervelane lane write burst", vdd, header, cells, "lane_write.spice", channel_file, WRITE_SUPPLIES)

    # clocks and gearbox registers
    lines += ["xck1g ck1g vdd_bench 0 clock_source period=1n delay=0", "xck250 ck250 vdd_bench 0 clock_source period=4n delay=0"]
    for bit in range(8):
        sequence = [word[bit] for word in words]
        lines.append(f"vdn{bit} dn{bit} 0 pwl({stimulus.pwl(sequence, WORD_PERIOD, 100e-12, 0, vdd, FIRST_WORD_EDGE - 2e-9)})")
    lines.append("xword ck250 " + " ".join(f"dn{bit}" for bit in range(8)) + " " + " ".join(f"d{bit}" for bit in range(8)) + " vdd_bench 0 word_source")

    # mode, reset and codes
    lines += [f"vtx_rst tx_rst_n 0 pwl(0 0 {TX_RESET_RELEASE} 0 {TX_RESET_RELEASE + 100e-12} {vdd})",
              "vdrv drv_en 0 {vdd}", "vodt odt_en 0 0", "vth_idle vth_idle 0 {0.75*vdd}"]
    lines += leg_codes(codes)

    # DRAM terminates to VDD through its driver
    lines.append("vdram dram_drive 0 {vdd}")
    probes = ["v(xdram.die)", "v(dq)", *(f"i(v{name})" for name in WRITE_SUPPLIES), "i(vdram)"]
    return finish(lines, WRITE_STOP, probes)


def read_deck(vdd, header, cells, codes, ladder, channel_file):
    """The read burst: DRAM driver and read clock to the deserialiser words."""
    read_bits = read_pattern()
    lines = preamble("nervelane lane read burst", vdd, header, cells, "lane_read.spice", channel_file, READ_SUPPLIES)

    # mode, reset and codes
    lines += [f"vrx_rst rx_rst_n 0 pwl(0 0 {RX_RESET_RELEASE} 0 {RX_RESET_RELEASE + 100e-12} {vdd})",
              "vdrv drv_en 0 0", "vodt odt_en 0 {vdd}", "vrck_en rck_en 0 {vdd}", "vck_en ck_en 0 {vdd}"]
    lines += leg_codes(codes) + bus("rck_leg_en", codes["rck_leg_en"], 5)
    lines += bus("sel_hi", codes["sel_hi"], 7) + bus("sel_lo", codes["sel_lo"], 7) + bus("sel_ref", codes["sel_ref"], 7)
    lines += bus("dll_code", codes["dll_code"], 9) + bus("phase", codes["phase"], 3) + bus("trim", codes["trim"], 4)

    # DRAM read data and forwarded clock
    dram_bits = [1] * int(READ_START / UI) + list(read_bits) + [1] * 64
    lines.append(f"vdram dram_drive 0 pwl({stimulus.pwl(dram_bits, UI, EDGE, 0, vdd, 0)})")
    lines.append(f"vrck_drive rck_drive 0 pwl({stimulus.clock_pwl(1e-9, EDGE, 0, vdd, 0, READ_STOP)})")
    lines += ["xdram_rck rck_pad rck_drive dram_model", "xch_rck rck rck_pad channel"]
    probes = ["v(dq_core)", "v(ck)", "v(ckb)", "v(ck250_rx)", *(f"v(q{bit})" for bit in range(8)), *(f"i(v{name})" for name in READ_SUPPLIES)]
    return finish(lines, READ_STOP, probes)


def start(folder, name, text):
    """Start one ngspice run in its own folder."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    if (folder / ".spiceinit").exists():
        (run / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    (run / "deck.spice").write_text(text)
    log = open(run / "ngspice.log", "w")
    return run, subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=run, stdout=log, stderr=subprocess.STDOUT), log


def simulate(folder, decks):
    """Run the write and read decks side by side; a broken simulation stops the bench."""
    running = [start(folder, name, text) for name, text in decks.items()]
    waves = {}
    for run, process, log in running:
        process.wait()
        log.close()
        print(f"lane: {run.name} run ended with status {process.returncode}", flush=True)
        if process.returncode != 0 or not (run / "waves.txt").exists():
            print(f"lane: ngspice failed, see {run / 'ngspice.log'}", file=sys.stderr)
            sys.exit(2)
        waves[run.name] = run / "waves.txt"
    return waves


def ladder_volts(ladder, code, vdd, tap):
    """Tap voltage of the ladder for a code."""
    return vdd * (ladder[f"{tap}_base"] + ladder[f"{tap}_step"] * code)


def centred_width(t, v, instant, ui, bits, h1, open_above=0.05):
    """Eye width and centre, scanned a second time about the first centre."""
    # The scan spans one UI about its instant, so an off-centre instant cuts the opening short.
    width, centre = measure.eye_width(t, v, instant, ui, bits, h1, open_above=open_above)
    if width > 0:
        width, centre = measure.eye_width(t, v, centre, ui, bits, h1, open_above=open_above)
    return width, centre


def write_figures(waves, vdd):
    """Write burst at the DRAM die: best sampling instant, decisions and errors."""
    prbs, bits = write_pattern()
    t, pad = waves["time"], waves["v(xdram.die)"]
    threshold = 0.75 * vdd

    # locate the burst by scanning launch positions a quarter UI apart
    best = None
    for offset in np.arange(0, 30e-9, UI / 4):
        first = FIRST_WORD_EDGE + offset + IDLE_WORDS * 8 * UI
        instants = first + UI * np.arange(BITS)
        if instants[-1] >= t[-1]:
            break
        errors = int(np.sum(measure.decide(measure.sample(t, pad, instants), threshold) != prbs))
        if best is None or errors < best[0]:
            best = (errors, first)
    first = best[1]

    # centre on the widest opening, then decide
    width, centre = centred_width(t, pad, first, UI, prbs, 0.0, open_above=0.0)
    if width > 0:
        first = centre
    received = measure.decide(measure.sample(t, pad, first + UI * np.arange(-2, BITS + 2)), threshold)
    _, errors, checked = measure.align(prbs, received, 4)
    height = measure.eye_with_h1(t, pad, first, UI, prbs, 0.0)
    return {"errors": errors, "checked": checked, "height": height, "width": width, "first": first}


def read_figures(waves, vdd, codes, ladder):
    """Read burst: deserialiser words against the DRAM's bits, and the eye at the slicer input."""
    sent = read_pattern()
    t = waves["time"]

    # words captured on the rising edges of ck250_rx
    edges = measure.rising_edges(t, waves["v(ck250_rx)"], vdd / 2)
    edges = edges[(edges > READ_START) & (edges < t[-1] - 50e-12)]
    words = [[int(measure.sample(t, waves[f"v(q{bit})"], [edge - 100e-12])[0] > vdd / 2) for bit in range(8)] for edge in edges]
    received = measure.words_to_bits(words) if words else np.zeros(0, dtype=int)
    if len(received):
        _, errors, checked = measure.align(sent, received, max(len(received) - BITS, 0))
    else:
        errors, checked = BITS, BITS

    # sampling instants at the slicers
    core = waves["v(dq_core)"]
    instants = np.sort(np.concatenate([measure.rising_edges(t, waves["v(ck)"], vdd / 2), measure.rising_edges(t, waves["v(ckb)"], vdd / 2)]))
    instants = instants[(instants > READ_START) & (instants < t[-1] - UI)]
    high = ladder_volts(ladder, codes["sel_hi"], vdd, "hi")
    low = ladder_volts(ladder, codes["sel_lo"], vdd, "lo")
    h1 = (high - low) / 2
    result = {"errors": errors, "checked": checked, "height": -1.0, "width": 0.0, "instant": None, "h1": h1, "vref": (high + low) / 2}
    if len(instants) < BITS:
        return result
    decided = measure.decide(measure.sample(t, core, instants), (high + low) / 2)
    slot, _, _ = measure.align(sent, decided, len(decided) - BITS)
    window = instants[slot:slot + BITS]
    spacing = float(np.mean(np.diff(window)))
    result["height"] = measure.eye_with_h1(t, core, window[0], spacing, sent, h1)
    result["width"], result["centre"] = centred_width(t, core, window[0], spacing, sent, h1)
    result["instant"] = window[0]
    return result


def windowed(t, current, vdd, window):
    """Energy of one supply over one window."""
    return measure.energy(t, current, np.full_like(t, vdd), *window)


def energy_figures(write_waves, read_waves, write, vdd):
    """Energy by supply over both bursts, in joules."""
    # Each direction is simulated on its own, so a block idle in one burst is charged at its idle power there:
    # the write run's transmitter over the idle words ahead of its burst, the read run's receiver and clock path over its whole burst.
    write_window = (write["first"] - UI / 2, write["first"] - UI / 2 + BITS * UI)
    idle_window = (write["first"] - UI / 2 - 8 * UI * (IDLE_WORDS - 0.5), write["first"] - UI / 2 - 2 * UI)
    read_window = (READ_START, READ_START + BITS * UI)
    scale = (read_window[1] - read_window[0]) / (idle_window[1] - idle_window[0])
    wt, rt = write_waves["time"], read_waves["time"]
    energy = {}
    energy["tx"] = windowed(wt, write_waves["i(vvdd_tx)"], vdd, write_window) + scale * windowed(wt, write_waves["i(vvdd_tx)"], vdd, idle_window)
    energy["drv_write"] = windowed(wt, write_waves["i(vvdd_drv)"], vdd, write_window)
    energy["dram"] = measure.energy(wt, write_waves["i(vdram)"], np.full_like(wt, vdd), *write_window)
    energy["odt_read"] = windowed(rt, read_waves["i(vvdd_drv)"], vdd, read_window)
    ratio = BITS * UI / (read_window[1] - read_window[0])
    for name in ("rx", "clk", "rckterm"):
        energy[name] = windowed(rt, read_waves[f"i(vvdd_{name})"], vdd, read_window) * (1 + ratio)
    return energy


def analyse(waves, vdd, codes, ladder):
    """Figures of one lane run."""
    write_waves = measure.read_columns(waves["write"], ["time", "v(xdram.die)", "v(dq)", *(f"i(v{name})" for name in WRITE_SUPPLIES), "i(vdram)"])
    read_waves = measure.read_columns(waves["read"], ["time", "v(dq_core)", "v(ck)", "v(ckb)", "v(ck250_rx)", *(f"v(q{bit})" for bit in range(8)),
                                                      *(f"i(v{name})" for name in READ_SUPPLIES)])
    write = write_figures(write_waves, vdd)
    read = read_figures(read_waves, vdd, codes, ladder)
    results = {"bit_errors": write["errors"] + read["errors"], "write_errors": write["errors"], "read_errors": read["errors"],
               "write_bits_checked": write["checked"], "read_bits_checked": read["checked"],
               "write_eye_height_mv": write["height"] * 1e3, "write_eye_width_ui": write["width"],
               "read_eye_height_mv": read["height"] * 1e3, "read_eye_width_ui": read["width"]}
    energy = energy_figures(write_waves, read_waves, write, vdd)
    results["energy_pj_per_bit"] = sum(energy.values()) / (2 * BITS) * 1e12
    for name, joules in energy.items():
        results[f"energy_{name}_pj_per_bit"] = joules / (2 * BITS) * 1e12
    return results, write_waves, read_waves, write, read


def main():
    corner, folder, header, cells, vdd = corner_settings()
    print(f"lane: corner {corner}, folder {folder}", flush=True)
    codes, ladder = load_codes(corner)
    channel_file = (folder / "channel.spice").resolve()
    rlgc.write_netlist(channel_file)
    print("lane: simulating the write and the read burst", flush=True)
    waves = simulate(folder, {"write": write_deck(vdd, header, cells, codes, channel_file),
                              "read": read_deck(vdd, header, cells, codes, ladder, channel_file)})
    results, write_waves, read_waves, write, read = analyse(waves, vdd, codes, ladder)
    results["simulation_cpu_s"] = round(resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime, 1)
    print(measure.figures(results))
    if "--plots" in sys.argv:
        plots.eyes(write_waves, read_waves, write, read, vdd, ROOT / "doc", corner)


if __name__ == "__main__":
    main()
