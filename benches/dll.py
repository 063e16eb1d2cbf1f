#!/usr/bin/env python3
"""DLL bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dll_measure, measure, spicerun  # noqa: E402
from channel import rlgc  # noqa: E402

PERIOD = 1e-9
TARGET_DELAY = PERIOD / 8
EDGE = 80e-12

# First high part of the read clock after its mid-level park, by corner family, in periods. Each leaves the least
# start-up drift of ck_in's duty at the lock codes from 5 to 6 ns: about 0.3 ps at slow (0.575, between 0.55 and 0.6),
# 0.2 ps at fast (0.25) and 0.1 ps at typical (0.375), where half a period left 6 ps at typical after 3 ns and 3/8
# left 8 ps at slow after 5 ns (dll bench decks run from 0 ns, hybrid cells).
FIRST_HIGH = {"slow": 0.575, "fast": 0.25, "typical": 0.375}

# Hold the bias lines at their own operating point while the line starts to switch, since the first edges kick vbn
# up by 1.8 mV and vbp down by 3.2 mV, which then decay over 5 ns (typical). The operating point is within 0.3 mV of
# the switching average.
BIAS_RELEASE = 2.5e-9
START_RELEASE = 0.25e-9

# code ranges
CODES = 512
TRIMS = 64
BALANCES = 32
TRIM_MID = 32
BALANCE_MID = 16

# Duty slopes until the runs resolve them, in mV of the duty detector's filters a code (1.8 mV a ps), as read at
# typical (dll bench): the receiver trim moves CKD225 and, three inversions on, CKD0 the other way, and the balance
# trim moves CKD0 and about half as much CKD225.
TRIM_PRIOR = {"ckd225": 3.5, "ckd0": -3.0}
BALANCE_PRIOR = {"ckd225": 1.5, "ckd0": 3.0}

# open-loop runs at one trim and balance, two codes
OPEN_LOOP_CODES = (112, 192)

# Decision runs. The filters are held at the average of the detector's own gate outputs over one whole period, taken in
# the same run once the taps have settled, then run free for a fixed number of periods before each swapped pair.
AVERAGE_START = 5e-9
AVERAGE_SPAN = 1e-9
HOLD_MARGIN = 0.2e-9
OPEN_LOOP_STOP = AVERAGE_START + AVERAGE_SPAN + HOLD_MARGIN
OPEN_LOOP_WINDOW = 2.2e-9
SETTLE = 1e-9
STROBE_WIDTH = 1e-9
PAIR_SPACING = 3e-9
# Read each decision 1.9 ns after its strobe rises, once the latch has settled. At slow the drawn phase detector's
# latch settles 1.1 to 1.3 ns after the strobe rises (run probe_slow of the pair deck). The logic samples at the
# strobe's fall after a whole clk_core cycle, and the latch holds its decision while the swap turns before the read.
READ_DELAY = 1.9e-9

# Raise the swap 1.9 ns ahead of the crossed strobe, because the drawn phase detector's former swap buffers took about
# 1.5 ns to turn its switches over, and with 0.8 ns the crossed strobe saw the straight inputs (run e1probe2, typical).
# The logic leaves a whole strobe interval of 128 ns.
SWAP_LEAD = 1.9e-9
TAP_SWITCH_GAP = 0.3e-9
DECISION_RUNS = 10

# whole periods of the run at the final codes, which takes no decision
FINAL_PERIODS = 4

# Detector view slopes until the runs resolve them, in mV a code of the bias DAC, receiver trim and balance
VIEW_PRIORS = {"phase": (-5.0, 0.0, 0.0), "ckd225": (0.0, TRIM_PRIOR["ckd225"], BALANCE_PRIOR["ckd225"]),
               "ckd0": (0.0, TRIM_PRIOR["ckd0"], BALANCE_PRIOR["ckd0"])}
KNOBS = ("code", "trim", "balance")

# weight of a prior slope in the fits, in runs of unit weight one code apart
PRIOR_WEIGHT = 8.0

# furthest move of the home point after one run
HOME_REACH = {"code": 16, "trim": 4, "balance": 4}

TAPS = ["ckd0", "ckd225", "ckd90", "ckd315"]
SUPPLIES = ["vdd_clk", "vdd_rckterm"]
FILTER_SIDES = {"ref": "filter_ref", "late": "filter_late"}
BRANCHES_A_SIDE = 4

# Detector filter nodes that rest at half the supply in an open-loop run, since a first section still far from its
# tap's average draws a few uA from the tap and moved the stage delay by about 3 ps (dll bench, typical).
FILTER_NODES = ["xphase.filter_ref", "xphase.filter_late", "xduty.middle0", "xduty.middle225", "xduty.filter_high",
                "xduty_load90.middle", "xduty_load315.middle"]

# One pin's share of the byte loads: the phase select's tap buffer with its mux load, and the clock trim's four
# starved stages, half resting low and half high.
PIN_LOADS = """.subckt pin_tap_load tap vdd vss
xpbuffer out tap vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.32 as=0.32 pd=2.78 ps=2.78
xnbuffer out tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cmux out vss 5f
.ends pin_tap_load
.subckt pin_trim_load vbn vbp vdd vss
xlow_pstarve low_sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.3 ad=13.05 as=13.05 pd=90.58 ps=90.58 m=2
xlow_pswitch low_out vss low_sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
xlow_nswitch low_out vss low_sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xlow_nstarve low_sn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=2
xhigh_pstarve high_sp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=0.3 ad=13.05 as=13.05 pd=90.58 ps=90.58 m=2
xhigh_pswitch high_out vdd high_sp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=2
xhigh_nswitch high_out vdd high_sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xhigh_nstarve high_sn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58 m=2
.ends pin_trim_load""".split("\n")

# cells that the bench places beside signoff's listed ones, and their files
BENCH_CELLS = {"dll_duty_detector_load": "circuits/clock/dll_duty_detector.spice",
               "rck_term_enable": "circuits/tx/rck_term_enable.spice",
               "tx_pulldown": "circuits/tx/tx_pulldown.spice"}


def corner_settings(folder=None, corner=None):
    """Corner, folder, header, cells and supply, from signoff or for a run by hand."""
    corner = os.environ.get("SIGNOFF_CORNER", corner or "typical")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = Path(folder or ROOT / "build/runs/dll" / corner).resolve()
        header, cells, vdd = spicerun.by_hand(corner, folder)
    return corner, folder, header, cells, vdd


def subcircuits(text):
    """Names of the subcircuits that a netlist defines."""
    return set(re.findall(r"(?mi)^\.subckt\s+(\S+)", text))


def with_cells(text, wanted=BENCH_CELLS):
    """Netlist text with every wanted cell, each missing one added with its file's other missing subcircuits."""
    added = []
    for cell, path in wanted.items():
        if cell in subcircuits(text):
            continue
        source = (ROOT / path).read_text()
        if cell not in subcircuits(source):
            raise ValueError(f"{path} holds no {cell}")
        have = subcircuits(text)
        bodies = [(match[1], match[0]) for match in re.finditer(r"(?msi)^\.subckt\s+(\S+).*?^\.ends[^\n]*", source)]
        text = text + "\n" + "\n".join(body for name, body in bodies if name not in have) + "\n"
        added.append(cell)
    return text, added


def cell_bodies(text):
    """Ports and device lines of every subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    bodies = {}
    for match in re.finditer(r"(?msi)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        ports = [word.lower() for word in match[2].split() if "=" not in word]
        lines = [line.split("$")[0].split() for line in match[3].split("\n")]
        lines = [words for words in lines if words and words[0][0] not in "*."]
        bodies[match[1].lower()] = (ports, lines)
    return bodies


def phase_drives(text, cell="dll_phase_detector", instance="xphase"):
    """Probe names of the nets that feed each phase filter through its poly resistors.

    The schematic keeps the mixer branches as subcircuits, while the extracted cell is flat with unnamed drive nets, so
    the nets are found by walking the netlist to the resistors on each filter node.
    """
    bodies = cell_bodies(text)
    if cell not in bodies:
        raise ValueError(f"netlist holds no {cell}")
    drives = {side: [] for side in FILTER_SIDES}

    def walk(name, nets, prefix, depth):
        ports, lines = bodies[name]
        for words in lines:
            words = [word for word in words if "=" not in word]
            model = words[-1].lower()
            nodes = [word.lower() for word in words[1:-1]]
            here = [nets.get(node, prefix + node) for node in nodes]
            if model in bodies and depth < 8:
                walk(model, dict(zip(bodies[model][0], here)), f"{prefix}{words[0].lower()}.", depth + 1)
            elif re.search(r"res_\w*_po", model) and len(here) >= 2:
                for side, node in FILTER_SIDES.items():
                    for end, other in ((here[0], here[1]), (here[1], here[0])):
                        if end == f"{instance}.{node}" and other != end:
                            drives[side].append(other)

    walk(cell, {}, f"{instance}.", 0)
    for side, nets in drives.items():
        if len(nets) != BRANCHES_A_SIDE or len(set(nets)) != len(nets):
            raise ValueError(f"{cell}: expected {BRANCHES_A_SIDE} resistors into {FILTER_SIDES[side]}, found {len(nets)}")
    return drives


def forced_offset(text, millivolts):
    """Netlist text with a source in series with each detector strongarm's positive input."""
    if millivolts == 0:
        return text
    for cell in ("dll_phase_detector", "dll_duty_detector"):
        body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not body:
            raise ValueError(f"netlist holds no {cell}")
        changed, found = re.subn(r"(?m)^xcompare sense_p ", "xcompare sense_forced ", body[0])
        if found == 0:
            # Move the gates on sense_p of an extracted cell, where the strongarm is flattened into fingers.
            changed, found = re.subn(r"(?mi)^(x\S+ \S+ )sense_p( \S+ \S+ sky130_fd_pr__[np]fet)", r"\1sense_forced\2", body[0])
        if found == 0:
            raise ValueError(f"{cell} has no strongarm on sense_p")
        changed = changed.replace("\n.ends", f"\nvforced_offset sense_forced sense_p dc {millivolts * 1e-3:g}\n.ends", 1)
        text = text.replace(body[0], changed)
    return text


def bus(name, value, width):
    """Tie lines for one code bus."""
    return [f"v{name}{bit} {name}{bit} 0 {{vdd*{(value >> bit) & 1}}}" for bit in range(width)]


def pulses(name, spans, vdd):
    """A PWL source of pulses (start, end) behind 200 ohm with 50 ps edges."""
    points = ["0 0"]
    for start, end in spans:
        points += [f"{start:.6g} 0", f"{start + 50e-12:.6g} {vdd}", f"{end:.6g} {vdd}", f"{end + 50e-12:.6g} 0"]
    return [f"v{name} {name}_source 0 pwl({' '.join(points)})", f"r{name} {name}_source {name} 200"]


def first_high(corner):
    """First high part of the read clock at a corner, in seconds, by its family (slow, fast, else typical)."""
    family = next((name for name in ("slow", "fast") if corner.startswith(name)), "typical")
    return FIRST_HIGH[family] * PERIOD


def read_clock(stop, vdd, first=FIRST_HIGH["typical"] * PERIOD):
    """PWL of the DRAM's read clock, parked at mid-level and then started part way into a high half period.

    The channel's slow tails and the receiver's AC coupling start with errors of opposite sign, and the length of the
    first high part sets their balance.
    """
    start = 0.5e-9
    points = ["0 {:.4g}".format(vdd / 2), f"{start:.6g} {vdd / 2:.4g}", f"{start + EDGE / 2:.6g} {vdd:.4g}"]
    time = start + first - PERIOD / 2 - EDGE / 2
    points += [f"{time + PERIOD / 2:.6g} {vdd:.4g}", f"{time + PERIOD / 2 + EDGE:.6g} 0", f"{time + PERIOD:.6g} 0"]
    time += PERIOD
    while time < stop:
        points += [f"{time + EDGE:.6g} {vdd:.4g}", f"{time + PERIOD / 2:.6g} {vdd:.4g}",
                   f"{time + PERIOD / 2 + EDGE:.6g} 0", f"{time + PERIOD:.6g} 0"]
        time += PERIOD
    return f"vrck_drive rck_drive 0 pwl({' '.join(points)})"


def deck(setting, codes, stop, save_from, strobes=(), tap_sel=((0, 1),), averages=(), holds=(), probes=()):
    """One transient of the read-clock path, the DLL, its loads and both detectors.

    averages: (name, nodes, start, end), the mean of the nodes' voltages over the window into node avg_NAME.
    holds: (nodes, level, start, known, end), the nodes tied through bench switches to half the supply from start and to a
    level expression from known to end.
    """
    vdd = setting["vdd"]
    lines = ["nervelane DLL bench", f".include {setting['header']}", f".include {setting['cells']}",
             f".include {ROOT}/benches/byte_load.spice", f".include {ROOT}/benches/dram_model.spice",
             f".include {setting['channel']}", f".param vdd={vdd}", "", *PIN_LOADS, ""]

    # supplies
    lines += [f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES] + ["vvss vss 0 0"]

    # forwarded read clock through the DRAM driver and the channel
    lines += [read_clock(stop, vdd, setting.get("first_high", first_high("typical"))), "xdram_rck rck_pad rck_drive dram_model", "xch_rck rck rck_pad channel",
              "xpad_rck rck rck_core vdd_rckterm vss pad_esd"]

    # the pin's legs, one pull-up leg on through its enable cell, as in the lane
    pu = " ".join(f"pu_code{bit}" for bit in range(6))
    gates = " ".join(f"rck_pug{bit}" for bit in range(7))
    lines += [f"xrck_term rck_en {pu} {gates} vdd_rckterm vss rck_term_enable",
              f"xrck_pd rck_core {' '.join(['vss'] * 35)} vdd_rckterm vss tx_pulldown",
              f"xrck_pu rck_core {gates} {' '.join(['vdd_rckterm'] * 28)} vdd_rckterm vss odt_pullup"]
    lines += bus("pu_code", setting["pu_code"], 6)

    # clock reference from a kit-resistor divider, the ladder's ref tap ratio
    lines += ["xref_top vdd_clk vref_ck vss sky130_fd_pr__res_high_po_0p35 l=50 $ 5 units of 10 um",
              "xref_bottom vref_ck vss vss sky130_fd_pr__res_high_po_0p35 l=70 $ 7 units of 10 um, 0.583 of the supply",
              "xref_cap vref_ck vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20"]

    # receiver, bias DAC, delay line
    duty = " ".join(f"duty{bit}" for bit in range(6))
    code = " ".join(f"code{bit}" for bit in range(9))
    balance = " ".join(f"balance{bit}" for bit in range(5))
    lines += [f"xrck rck_core vref_ck rck_en {duty} ck_in vdd_clk vss rck_receiver", "vrck_en rck_en 0 {vdd}",
              f"xdac {code} vbn vbp vdd_clk vss dll_bias_dac",
              f"xdll ck_in vbn vbp {balance} ckd0 ckd225 ckd90 ckd315 ckd180 vdd_clk vss dll_delay_line",
              "cw_vbn vbn vss 30f $ 150 um bias route across the byte", "cw_vbp vbp vss 30f $ 150 um bias route across the byte"]
    lines += bus("duty", codes["trim"], 6) + bus("code", codes["code"], 9) + bus("balance", codes["balance"], 5)

    # the byte's load, this pin's share included
    # This pin's phase select and clock trim are placed as the same replicas that stand for the byte's other eight
    # pins, because the whole cells cost half the run's device evaluations. At code 150 (typical) the replicas move
    # the stage delay by +0.23 ps and the tap duties by 0.1 ps against the whole cells.
    lines += [f"xbyte_tap_{tap} {tap} vdd_clk vss byte_tap_load" for tap in TAPS]
    lines += [f"xpin_tap_{tap} {tap} vdd_clk vss pin_tap_load" for tap in TAPS]
    lines += ["xbyte_trim vbn vbp vdd_clk vss byte_trim_load", "xpin_trim vbn vbp vdd_clk vss pin_trim_load"]

    # detectors and the duty detector's matching loads
    lines += ["xphase ckd0 ckd90 ckd225 ckd315 swap strobe up vdd_clk vss dll_phase_detector",
              "xduty ckd0 ckd225 tap_sel swap strobe high vdd_clk vss dll_duty_detector",
              "xduty_load90 ckd90 vdd_clk vss dll_duty_detector_load", "xduty_load315 ckd315 vdd_clk vss dll_duty_detector_load"]
    select = " ".join(f"{time:.6g} {vdd * level}" for time, level in tap_sel)
    lines += [f"vtap_sel tap_sel_source 0 pwl({select})", "rtap_sel tap_sel_source tap_sel 200"]
    lines += pulses("strobe", [(time, time + STROBE_WIDTH) for time, _ in strobes], vdd)
    lines += pulses("swap", [(time - SWAP_LEAD, time + STROBE_WIDTH + 0.2e-9) for time, crossed in strobes if crossed], vdd)

    # Average gate outputs over whole periods with an ideal integrator, a bench instrument outside the circuit.
    for name, nodes, start, end in averages:
        total = " + ".join(f"v({node})" for node in nodes)
        lines += [f"vwindow_{name} window_{name} 0 pwl(0 0 {start:.6g} 0 {start + 1e-12:.6g} 1 {end:.6g} 1 {end + 1e-12:.6g} 0)",
                  f"bintegrate_{name} 0 integral_{name} i=v(window_{name})*({total})*{1e-3 / len(nodes):.6g}",
                  f"cintegrate_{name} integral_{name} 0 1p", f"rintegrate_{name} integral_{name} 0 1e12",
                  f"baverage_{name} avg_{name} 0 v=v(integral_{name})/{(end - start) * 1e9:.6g}"]

    # Tie ck_in high for the operating point
    # The receiver drives ck_in high there anyway (9 pA through the switch at fast), but without the tie gmin and source
    # stepping fail at fast, and ngspice's fallback transient leaves the bias DAC unstarted (vbn at 0.635 V against
    # 0.899 V), which then takes over 10 ns to start.
    lines += [".model filter_hold sw vt={vdd/2} vh=0.1 ron=10 roff=1e12", "vstart_level start_level 0 {vdd}",
              f"vstart_control start_control 0 pwl(0 {{vdd}} {START_RELEASE:.6g} {{vdd}} {START_RELEASE + 50e-12:.6g} 0)",
              "sstart ck_in start_level start_control 0 filter_hold"]

    # Hold vbn and vbp on bench capacitors charged at the operating point until the line has started
    lines += [f"vbias_hold_control bias_hold_control 0 pwl(0 {{vdd}} {BIAS_RELEASE:.6g} {{vdd}} {BIAS_RELEASE + 50e-12:.6g} 0)"]
    for node in ("vbn", "vbp"):
        lines += [f"cbias_hold_{node} bias_hold_{node} 0 1u", f"sbias_hold_{node} {node} bias_hold_{node} bias_hold_control 0 filter_hold"]

    # Hold filter nodes through bench switches until release, since the taps stand still at the operating point.
    # A node rests at half the supply until its level is known, then follows the level until release.
    if holds:
        lines += ["vhold_rest hold_rest 0 {vdd/2}"]
    for index, (nodes, level, start, known, end) in enumerate(holds):
        if known > start:
            rest = "0 {vdd}" if start <= 0 else f"0 0 {start:.6g} 0 {start + 50e-12:.6g} {{vdd}}"
            lines.append(f"vrest_control{index} rest_control{index} 0 pwl({rest} {known:.6g} {{vdd}} {known + 50e-12:.6g} 0)")
            lines += [f"srest{index}_{number} {node} hold_rest rest_control{index} 0 filter_hold" for number, node in enumerate(nodes)]
        if end <= known:
            continue
        control = "0 {vdd}" if known <= 0 else f"0 0 {known:.6g} 0 {known + 50e-12:.6g} {{vdd}}"
        lines += [f"vhold_control{index} hold_control{index} 0 pwl({control} {end:.6g} {{vdd}} {end + 50e-12:.6g} 0)",
                  f"bhold{index} hold{index} 0 v={level}"]
        lines += [f"shold{index}_{number} {node} hold{index} hold_control{index} 0 filter_hold" for number, node in enumerate(nodes)]

    # transient and text dump
    saved = ["v(ck_in)", *(f"v({tap})" for tap in TAPS), *probes]
    # Trapezoidal steps with a loose truncation tolerance halve the run against gear at a 10 ps cap and move the taps by
    # at most 0.7 ps of duty, 0.1 ps of stage delay and 0.3 degrees (decision run at typical, code 150).
    # The bias DAC's open fingers float at the operating point, which failed at fast until every node got 1 Tohm to ground.
    lines += ["", ".options method=trap trtol=20 reltol=1e-3 rshunt=1e12 klu", f".tran 5p {stop:.6g} {save_from:.6g} 20p", ".save " + " ".join(saved),
              ".control", "run", "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt " + " ".join(saved), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def start_run(setting, name, text):
    """Start one ngspice run in its own folder."""
    return (setting["folder"] / name, *spicerun.start(setting["folder"] / name, text))


def simulate(setting, runs):
    """Run decks two at a time and read their waveforms; a broken simulation stops the bench."""
    results = {}
    pending = list(runs.items())
    while pending:
        batch, pending = pending[:setting["parallel"]], pending[setting["parallel"]:]
        started = [(name, saved, *start_run(setting, name, text)) for name, (text, saved) in batch]
        for name, saved, run, process, log in started:
            process.wait()
            log.close()
            text = (run / "ngspice.log").read_text(errors="replace")
            fatal = None if operating_point_overflow_only(text) else spicerun.FATAL.search(text)
            if process.returncode != 0 or fatal or not (run / "waves.txt").exists():
                print(f"dll: ngspice failed in {run}: {fatal[0] if fatal else process.returncode}", file=sys.stderr)
                sys.exit(2)
            waves = measure.read_columns(run / "waves.txt", ["time", *saved])
            keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
            results[name] = {key.removeprefix("v(").removesuffix(")"): value[keep] for key, value in waves.items()}
            print(f"dll: {name} done", flush=True)
    return results


def operating_point_overflow_only(text):
    """Whether every error in an ngspice log is an overflow of a power in a B-source before the initial transient
    solution, which gmin stepping retries and recovers from (the body term of res_xhigh_po at slow)."""
    errors = [match for match in spicerun.FATAL.finditer(text)]
    solved = text.find("Initial Transient Solution")
    if not errors or solved < 0:
        return False
    return all(re.fullmatch(r"Error: \S+, \S+ out of range for \^", match[0].strip()) and match.start() < solved for match in errors)


def tap_figures(waves, vdd, start):
    """Stage delay, duties, swing and the phase detector's mixer high times of one run, from its edges after start."""
    edges = dll_measure.tap_edges(waves, vdd / 2, start, TAPS + ["ck_in"])
    figures = {"stage": dll_measure.stage_delay(edges)}
    for tap in TAPS + ["ck_in"]:
        figures[f"duty_{tap}"] = dll_measure.duty_error(edges[tap, "rise"], edges[tap, "fall"])
    window = waves["time"] >= start
    figures["swing"] = min(float(np.ptp(waves[tap][window])) / vdd for tap in TAPS)
    figures["effective"] = dll_measure.effective_stage(edges)
    return figures


def window_averages(setting):
    """The decision runs' averaging windows of both detectors, before any pair."""
    begin, end = AVERAGE_START, AVERAGE_START + AVERAGE_SPAN
    return [(side, setting["drives"][side], begin, end) for side in FILTER_SIDES] + [(tap, [tap], begin, end) for tap in TAPS + ["ck_in"]]


def open_loop_run(setting, codes):
    """Deck of the line at fixed codes with both detectors' filters resting at half the supply."""
    averages = window_averages(setting)
    probes = ["v(xduty.filter_low)", *(f"v(avg_{name})" for name, *_ in averages)]
    return deck(setting, codes, OPEN_LOOP_STOP, OPEN_LOOP_STOP - OPEN_LOOP_WINDOW, averages=averages,
                holds=[(FILTER_NODES, "{vdd/2}", 0, OPEN_LOOP_STOP, OPEN_LOOP_STOP)], probes=probes)


def detector_views(waves):
    """What each detector's filters settle to, in mV, from its gate output averages: the phase detector's reference
    side less its late side (positive asks for a higher code), and each duty tap's average less the half-supply
    reference before the first strobe kicks it (positive asks for a lower trim)."""
    for name in ("avg_ref", "avg_late", "avg_ckd0", "avg_ckd225", "xduty.filter_low"):
        if name not in waves:
            raise ValueError(f"waveform of {name} is missing")
    reference = float(waves["xduty.filter_low"][0])
    return {"view_phase": (waves["avg_ref"][-1] - waves["avg_late"][-1]) * 1e3,
            "view_ckd225": (waves["avg_ckd225"][-1] - reference) * 1e3,
            "view_ckd0": (waves["avg_ckd0"][-1] - reference) * 1e3}


class Plant:
    """Linear view of the line and its detectors near a point, refitted after every run.

    Each detector view is fitted against the bias DAC code, the receiver trim and the balance, the phase view also
    against the taps' stage delay, and the inverse stage delay against the code. Runs near the point's code weigh more,
    because the views bend with the code, and each slope leans on its prior until the runs resolve it.
    """

    def __init__(self, observations=()):
        self.observations = list(observations)

    def add(self, codes, figures):
        self.observations.append((codes, figures))

    @staticmethod
    def _knob(codes, figures, knob):
        return figures["effective"] * 1e12 if knob == "delay" else codes[knob]

    def _fit(self, target, knobs, priors, point=None, strength=None):
        """Weighted least-squares offset and slopes of target against knobs."""
        rows = np.array([[self._knob(codes, figures, knob) for knob in knobs] for codes, figures in self.observations], dtype=float)
        values = np.array([target(figures) for _, figures in self.observations], dtype=float)
        weights = np.ones(len(values))
        if point is not None:
            codes = np.array([codes["code"] for codes, _ in self.observations], dtype=float)
            weights = 1 / (1 + ((codes - point["code"]) / 8) ** 2)
        # Pull each slope toward its prior, so that knobs the runs barely moved, or moved together, keep a sensible slope.
        priors = np.array(priors, dtype=float)
        scale = np.sqrt(weights)
        matrix = np.column_stack([np.ones(len(values)), rows]) * scale[:, None]
        target = values * scale
        strength = np.sqrt(np.full(len(knobs), PRIOR_WEIGHT) if strength is None else np.array(strength, dtype=float))
        ridge = strength[:, None] * np.eye(len(knobs) + 1)[1:]
        solution = np.linalg.lstsq(np.vstack([matrix, ridge]), np.concatenate([target, strength * priors]), rcond=None)[0]
        slopes = solution[1:]
        return solution[0], dict(zip(knobs, slopes))

    def crossing(self, name, knob, codes):
        """The value of knob where a detector view crosses zero with the other knobs at codes."""
        offset, slopes = self._fit(lambda f: f[f"view_{name}"], list(KNOBS), VIEW_PRIORS[name], codes)
        value = offset + sum(slopes[other] * codes[other] for other in KNOBS)
        return codes[knob] - value / slopes[knob] if slopes[knob] * VIEW_PRIORS[name][KNOBS.index(knob)] > 0 else float(codes[knob])

    def start(self, codes):
        """Code, trim and balance where the fitted views cross zero, found by a few fixed-point passes.

        The phase view is fitted against the taps' stage delay, and the code that gives the delay where it crosses zero
        comes from the inverse delay, which the bias DAC's current makes nearly linear in the code.
        """
        point = {knob: float(codes[knob]) for knob in ("code", "trim", "balance")}
        for _ in range(4):
            offset, slopes = self._fit(lambda f: f["view_phase"], ["delay", "trim", "balance"], (12.5, 0.0, 0.0), point, (0.0, PRIOR_WEIGHT, PRIOR_WEIGHT))
            if slopes["delay"] > 0:
                delay = -(offset + slopes["trim"] * point["trim"] + slopes["balance"] * point["balance"]) / slopes["delay"]
                offset, slopes = self._fit(lambda f: 1e-12 / f["effective"], ["code", "balance"], (0.0, 0.0), point, (0.0, PRIOR_WEIGHT))
                if slopes["code"] > 0 and delay > 0:
                    code = (1 / delay - offset - slopes["balance"] * point["balance"]) / slopes["code"]
                    point["code"] = min(max(code, 0), CODES - 1)
            for name, knob, limit in (("ckd225", "trim", TRIMS), ("ckd0", "balance", BALANCES)):
                knobs = ["code", "trim", "balance"]
                offset, slopes = self._fit(lambda f: f[f"view_{name}"], knobs, (0.0, TRIM_PRIOR[name], BALANCE_PRIOR[name]), point)
                value = offset + sum(slopes[other] * point[other] for other in knobs)
                if slopes[knob] > 0:
                    point[knob] = min(max(point[knob] - value / slopes[knob], 0), limit - 1)
        return point


class Loop:
    """Swapped-pair decisions of one bang-bang loop, kept by the value of its knob."""

    def __init__(self, name, knob, limit, sign, start, reach):
        self.name, self.knob, self.limit, self.sign, self.reach = name, knob, limit, sign, reach
        self.start = min(max(start, 0), limit - 1)
        self.kind_starts = None
        self.decisions = {}
        self.contexts = {}

    def decide(self, value, straight_raw, crossed_raw, context=None):
        """Directions (+1 raise, -1 lower) of the straight and the swap-corrected crossed decision."""
        straight = self.sign * (1 if straight_raw else -1)
        crossed = self.sign * (-1 if crossed_raw else 1)
        self.decisions[value] = (straight, crossed)
        self.contexts[value] = dict(context or {})

    def forget(self, context, span=1):
        """Drop decisions taken where another knob lay more than span codes from its present value, as the other loops
        dither by a code in tracking."""
        for value in list(self.decisions):
            taken = self.contexts[value]
            if any(abs(taken[knob] - context[knob]) > span for knob in taken if knob != self.knob):
                del self.decisions[value], self.contexts[value]

    def _need(self, kind):
        """The crossing of one kind, or the value still to try for it."""
        values = sorted(self.decisions)
        directions = [self.decisions[value][kind] for value in values]
        for low, high, down, up in zip(values, values[1:], directions, directions[1:]):
            if down > 0 and up < 0:
                return (low + 0.5, None) if high - low == 1 else (None, (low + high) // 2)
        # Step to the estimated crossing while it lies ahead. Once decisions contradict it, double the step with each
        # of them, but go no further than reach, since an estimate from few runs can jump and a forced offset puts a
        # crossing well past the view's.
        start = self.kind_starts[kind] if self.kind_starts else self.start
        if all(direction > 0 for direction in directions):
            step = 2 ** max(sum(value >= start for value in values) - 1, 0)
            target = int(np.floor(start)) if start > values[-1] else values[-1] + step
            target = min(max(target, values[-1] + 1), values[-1] + self.reach)
        else:
            step = 2 ** max(sum(value <= start for value in values) - 1, 0)
            target = int(np.floor(start)) + 1 if start < values[0] else values[0] - step
            target = max(min(target, values[0] - 1), values[0] - self.reach)
        return None, min(max(target, 0), self.limit - 1)

    def next_value(self):
        """Value for the next decision, or None once both crossings are bracketed by neighbours."""
        if not self.decisions:
            return min(max(int(np.floor(self.start + 0.5)), 0), self.limit - 1)
        for kind in (0, 1):
            crossing, target = self._need(kind)
            if crossing is None:
                return None if target in self.decisions else target
        return None

    def resolved(self):
        return bool(self.decisions) and all(self._need(kind)[0] is not None for kind in (0, 1))

    def crossings(self):
        if not self.decisions:
            return [None, None]
        return [self._need(kind)[0] for kind in (0, 1)]

    def value(self):
        """The mean of the two crossings once bracketed, else the nearest code to the estimate."""
        if self.resolved():
            return min(max(int(np.floor(np.mean(self.crossings()) + 0.5)), 0), self.limit - 1)
        return min(max(int(np.floor(self.start + 0.5)), 0), self.limit - 1)


def offset_band(decisions):
    """Bounds on a detector's offset, in mV of its view, from (demand, straight raise, crossed raise) of each run.

    The demand is the view signed so that positive asks to raise the knob. A straight decision raises when demand plus
    offset is positive and a crossed one when demand less offset is positive, so each decision bounds the offset.
    """
    low, high = -np.inf, np.inf
    for demand, straight, crossed in decisions:
        if straight:
            low = max(low, -demand)
        else:
            high = min(high, -demand)
        if crossed:
            high = min(high, demand)
        else:
            low = max(low, demand)
    return low, high


def kind_crossings(low, high, demand, slope, value):
    """Knob values where the straight and the crossed decisions flip, from the offset band, the demand at value and
    the demand's slope against the knob (negative)."""
    if np.isfinite(low) and np.isfinite(high):
        offset = (low + high) / 2
    elif np.isfinite(low):
        offset = low + 1.0
    elif np.isfinite(high):
        offset = high - 1.0
    else:
        offset = 0.0
    return value + (-offset - demand) / slope, value + (offset - demand) / slope


def next_codes(home, wanted, loops):
    """Codes of the next run: home with one loop's knob at its wanted value, the receiver trim first and the bias DAC
    code last, since every view moves with the trims and the phase view with both of them."""
    for name in ("ckd225", "ckd0", "phase"):
        if wanted[name] is not None:
            return {**home, loops[name].knob: wanted[name]}
    return dict(home)


def loop_pairs(pairs):
    """Each loop's swapped pair from one run's pairs by tap: the phase loop takes the first strobed tap's."""
    chosen = {tap: pair for tap, pair in pairs.items() if tap in ("ckd225", "ckd0")}
    if chosen:
        chosen["phase"] = next(iter(pairs.values()))
    return chosen


def knob_key(codes):
    return tuple(int(codes[knob]) for knob in ("code", "trim", "balance"))


def decision_run(setting, codes, settle=SETTLE, common=False, taps=("ckd225", "ckd0")):
    """Deck of a swapped pair on each selected tap, the phase detector deciding with every pair.

    Each filter is held at the average of its own gate outputs over one period, taken once the taps have settled, and
    released a fixed settle before its pair. After a change of tap the second duty section is held at the new tap's
    average for a moment, since its first section has run all along. With common set, both sides of each filter are
    held at one level instead, so the detector must build the whole difference itself during the settle.
    """
    end = AVERAGE_START + AVERAGE_SPAN
    release = end + HOLD_MARGIN
    averages = window_averages(setting)
    level = "(v(avg_ref) + v(avg_late)) / 2" if common else None
    holds = [([f"xphase.filter_{side}"], level or f"v(avg_{side})", 0, end, release) for side in ("ref", "late")]
    first = taps[0] if taps else "ckd225"
    for tap in ("ckd0", "ckd225"):
        nodes = [f"xduty.middle{tap[3:]}"] + (["xduty.filter_high"] if tap == first else [])
        target = "v(xduty.filter_low)" if common and tap == first else f"v(avg_{tap})"
        holds.append((nodes, target, 0, end, release))

    # Hold the dummy loads' sections at their own taps' averages too, since from a rail they pull CKD90 and CKD315
    # by 9 uA for the whole run.
    for tap in ("ckd90", "ckd315"):
        holds.append(([f"xduty_load{tap[3:]}.middle"], f"v(avg_{tap})", 0, end, release))
    selection = [(0, 1 if first == "ckd225" else 0)]
    strobes, pairs = [], []
    pair = release + settle
    for index, tap in enumerate(taps):
        if index:
            switch = pair
            window = (switch - AVERAGE_SPAN, switch)
            averages.append((f"{tap}_late", [tap], *window))
            selection += [(switch, selection[-1][1]), (switch + 50e-12, 1 if tap == "ckd225" else 0)]
            holds.append((["xduty.filter_high"], f"v(avg_{tap}_late)", switch, switch, switch + HOLD_MARGIN))
            pair = switch + HOLD_MARGIN + settle
        strobes += [(pair, False), (pair + PAIR_SPACING, True)]
        pairs.append((tap, pair))
        pair += PAIR_SPACING + STROBE_WIDTH + TAP_SWITCH_GAP
    stop = pairs[-1][1] + PAIR_SPACING + READ_DELAY + 0.1e-9 if pairs else release + FINAL_PERIODS * PERIOD + 0.1e-9
    probes = ["v(up)", "v(high)", "v(xphase.filter_ref)", "v(xphase.filter_late)", "v(xduty.filter_high)", "v(xduty.filter_low)",
              *(f"v(avg_{name})" for name, *_ in averages)]
    text, saved = deck(setting, codes, stop, release, strobes, tap_sel=selection, averages=averages, holds=holds, probes=probes)
    return text, saved, pairs, release


def read_pair(waves, vdd, pair):
    """Raw decisions of both detectors for the straight and the crossed strobe of one pair, and the filters just before."""
    instants = [pair + READ_DELAY, pair + PAIR_SPACING + READ_DELAY]
    up = measure.sample(waves["time"], waves["up"], instants) > vdd / 2
    high = measure.sample(waves["time"], waves["high"], instants) > vdd / 2
    before = [pair - 0.05e-9]
    phase_mv = float(measure.sample(waves["time"], waves["xphase.filter_ref"] - waves["xphase.filter_late"], before)[0]) * 1e3
    duty_mv = float(measure.sample(waves["time"], waves["xduty.filter_high"] - waves["xduty.filter_low"], before)[0]) * 1e3
    return [bool(value) for value in up], [bool(value) for value in high], phase_mv, duty_mv


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="DLL lock and phase error on the transistor read-clock path")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="force each detector strongarm's offset (mV)")
    parser.add_argument("--start-code", type=int, help="decide first at this bias DAC code, as from reset")
    parser.add_argument("--check-settle", type=float, help="also decide at the final codes from a common start after this settle (ns)")
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), help="corner of a run by hand")
    parser.add_argument("--dir", help="run folder of a run by hand")
    parser.add_argument("--parallel", type=int, choices=(1, 2), default=1, help="ngspice runs at once")
    parser.add_argument("--runs", type=int, default=DECISION_RUNS, help="decision runs at most, besides the one at the final codes")
    arguments = parser.parse_args()

    corner, folder, header, cells, vdd = corner_settings(arguments.dir, arguments.corner)
    print(f"dll: corner {corner}, runs in {folder}", flush=True)
    channel = rlgc.write_netlist(folder / "channel.spice")
    text, added = with_cells(Path(cells).read_text())
    for cell in added:
        print(f"dll: {cell} is not in the netlist, taken from {BENCH_CELLS[cell]}", flush=True)
    bench_cells = folder / "cells_bench.spice"
    bench_cells.write_text(forced_offset(text, arguments.offset_mv))
    if arguments.offset_mv:
        print(f"dll: detector strongarm offset forced to {arguments.offset_mv:g} mV", flush=True)
    setting = {"vdd": vdd, "header": header, "cells": bench_cells, "channel": channel, "folder": folder,
               "pu_code": 20, "parallel": arguments.parallel, "drives": phase_drives(text), "first_high": first_high(corner)}
    figures = {}

    # Open-loop runs at two codes
    print("dll: open-loop runs", flush=True)
    points = [{"code": code, "trim": TRIM_MID, "balance": BALANCE_MID} for code in OPEN_LOOP_CODES]
    runs = {f"open_loop{index}": open_loop_run(setting, codes) for index, codes in enumerate(points)}
    waves = simulate(setting, runs)
    plant = Plant()
    for index, codes in enumerate(points):
        values = tap_figures(waves[f"open_loop{index}"], vdd, OPEN_LOOP_STOP - OPEN_LOOP_WINDOW)
        values.update(detector_views(waves[f"open_loop{index}"]))
        plant.add(codes, values)
        figures[f"open_loop{index}_stage_ps"] = values["stage"] * 1e12
        figures[f"open_loop{index}_ckd225_duty_ps"] = values["duty_ckd225"] * 1e12
        figures[f"open_loop{index}_ckd0_duty_ps"] = values["duty_ckd0"] * 1e12
    estimate = plant.start({"code": float(np.mean(OPEN_LOOP_CODES)), "trim": TRIM_MID, "balance": BALANCE_MID})
    figures.update(start_code=estimate["code"], start_trim=estimate["trim"], start_balance=estimate["balance"])
    print(f"dll: start code {estimate['code']:.1f}, receiver trim {estimate['trim']:.1f}, balance {estimate['balance']:.1f}", flush=True)

    loops = {"phase": Loop("phase", "code", CODES, 1, estimate["code"], 16),
             "ckd225": Loop("ckd225", "trim", TRIMS, -1, estimate["trim"], 8),
             "ckd0": Loop("ckd0", "balance", BALANCES, -1, estimate["balance"], 8)}

    # Decision from a given code, as from reset
    if arguments.start_code is not None:
        codes = {"code": arguments.start_code, "trim": loops["ckd225"].value(), "balance": loops["ckd0"].value()}
        text, saved, pairs, release = decision_run(setting, codes, taps=("ckd225",))
        waves = simulate(setting, {"from_code": (text, saved)})["from_code"]
        up, _, phase_mv, _ = read_pair(waves, vdd, pairs[0][1])
        swing = tap_figures(waves, vdd, release)["swing"]
        figures["from_code_raise"] = int(up[0] and not up[1])
        figures["from_code_swing_fraction"] = swing
        print(f"dll: at code {arguments.start_code} the pair says {'raise' if figures['from_code_raise'] else 'not raise'} "
              f"({phase_mv:+.1f} mV on the filters), tap swing {swing:.3f} of the supply", flush=True)

    # Swapped pairs at the estimate, then at each loop's neighbour across its crossing, the last run at the final codes
    done = {}

    def runs_made():
        return len(done) + sum(run["repeats"] for run in done.values())

    def decide(codes, record=True, context=None):
        """One decision run at codes, or the one already run there; each loop records its pair unless told not to.

        Every run strobes both taps, even where only one loop records, because a loop that settles there moves home
        onto it. The run at the final codes strobes none.
        """
        key = knob_key(codes)
        here = context or codes
        taps = ("ckd225", "ckd0") if record else ()
        if key not in done or any(tap not in done[key]["pairs"] for tap in taps):
            name = f"decide{runs_made()}"
            text, saved, pairs, release = decision_run(setting, codes, taps=taps)
            waves = simulate(setting, {name: (text, saved)})[name]
            read = {tap: read_pair(waves, vdd, pair) for tap, pair in pairs}
            run = {"waves": waves, "pairs": read, "repeats": 0,
                   "figures": {**tap_figures(waves, vdd, release), **detector_views(waves)}}
            if key in done:
                run["pairs"] = {**done[key]["pairs"], **read}
                run["repeats"] = done[key]["repeats"] + 1
            done[key] = run
            plant.add(codes, run["figures"])
            words = []
            for index, (tap, (up, high, phase_mv, duty_mv)) in enumerate(read.items()):
                if not index:
                    words.append(f"phase {int(up[0])}{int(up[1])} ({phase_mv:+.2f} mV)")
                words.append(f"{tap.upper()} duty {int(high[0])}{int(high[1])} ({duty_mv:+.2f} mV)")
            print(f"dll: {name} at code {codes['code']}, trim {codes['trim']}, balance {codes['balance']}: "
                  f"{', '.join(words) or 'no strobes'}; "
                  f"taps {run['figures']['effective'] * 1e12:.2f} ps, CKD225 {run['figures']['duty_ckd225'] * 1e12:+.2f} ps, "
                  f"CKD0 {run['figures']['duty_ckd0'] * 1e12:+.2f} ps, views {run['figures']['view_phase']:+.2f}, "
                  f"{run['figures']['view_ckd225']:+.2f}, {run['figures']['view_ckd0']:+.2f} mV", flush=True)

        # A loop takes the run's decision only where the other knobs sit at home.
        for name, pair in loop_pairs(done[key]["pairs"]).items():
            knob = loops[name].knob
            straight, crossed = pair[0] if name == "phase" else pair[1]
            if record and all(codes[other] == here[other] for other in KNOBS if other != knob):
                loops[name].decide(codes[knob], straight, crossed, codes)
        estimate = plant.start(codes)
        for name, loop in loops.items():
            loop.start = min(max(plant.crossing(name, loop.knob, context or codes), 0), loop.limit - 1)
        for name, loop in loops.items():
            direction = 1 if name == "phase" else -1
            history = []
            for run in done.values():
                pair = loop_pairs(run["pairs"]).get(name)
                if pair is None:
                    continue
                raw = pair[0] if name == "phase" else pair[1]
                straight, crossed = (loop.sign * (1 if raw[0] else -1) > 0), (loop.sign * (-1 if raw[1] else 1) > 0)
                history.append((direction * run["figures"][f"view_{name}"], straight, crossed))
            low, high = offset_band(history)
            offset, slopes = plant._fit(lambda f: f[f"view_{name}"], list(KNOBS), VIEW_PRIORS[name], here)
            demand = direction * (offset + sum(slopes[knob] * here[knob] for knob in KNOBS))
            slope = direction * slopes[loop.knob]
            if slope < 0:
                loop.kind_starts = [min(max(value, 0), loop.limit - 1) for value in kind_crossings(low, high, demand, slope, here[loop.knob])]
        print(f"dll: estimate code {estimate['code']:.1f}, trim {estimate['trim']:.1f}, balance {estimate['balance']:.1f}; "
              f"with the others held {', '.join(f'{loop.start:.1f}' for loop in loops.values())}", flush=True)
        return estimate

    # Home is the code just above each estimated crossing, which is where the offset band rule lands when the crossing
    # lies between home and the code below. Each loop then brackets with the others at home, one knob a run, because
    # at slow one trim or balance code moves the phase view by up to two DAC codes. A loop whose crossing lies elsewhere
    # moves home, and the others bracket again.
    def above(estimate, near=None):
        """The code just above each estimated crossing, no further from near than a loop's reach."""
        codes = {knob: min(max(int(np.floor(estimate[knob])) + 1, 0), limit - 1) for knob, limit in zip(KNOBS, (CODES, TRIMS, BALANCES))}
        if near is not None:
            for knob in KNOBS:
                codes[knob] = min(max(codes[knob], near[knob] - HOME_REACH[knob]), near[knob] + HOME_REACH[knob])
        return codes

    home = above(estimate)
    moves = 0
    for _ in range(4 * arguments.runs):
        if runs_made() >= arguments.runs:
            break
        if knob_key(home) not in done:
            decide(home)
            # Move home while the estimates with the others at home put a crossing elsewhere, at most twice. The
            # estimate of each crossing is where the decisions, not the view, are expected to flip.
            target = above({loop.knob: float(np.mean(loop.kind_starts)) if loop.kind_starts else loop.start for loop in loops.values()}, home)
            if moves < 2 and target != home:
                home, moves = target, moves + 1
            continue
        # Decisions hold while the other knobs stay within a code of home, or of a settled loop's final value.
        settled = {loop.knob: loop.value() for loop in loops.values() if loop.resolved()}
        for loop in loops.values():
            loop.forget({**home, **settled})
        if all(loop.resolved() for loop in loops.values()):
            break

        # A loop that settled more than a code from home moves home, and the others bracket again there.
        settled = {loop.knob: loop.value() for loop in loops.values() if loop.resolved()}
        if any(abs(value - home[knob]) > 1 for knob, value in settled.items()):
            home = {**home, **settled}
            continue
        # Codes already run give their decisions again without a run, in the present home's context.
        wanted = {name: loop.next_value() for name, loop in loops.items()}
        decide(next_codes(home, wanted, loops), context=home)

    # the final codes, one run beyond the count if the search ended there
    final = {loop.knob: loop.value() for loop in loops.values()}
    if all(loop.resolved() for loop in loops.values()) and knob_key(final) not in done:
        decide(final, record=False)

    # Final codes by the offset band rule
    final = {loop.knob: loop.value() for loop in loops.values()}
    for loop in loops.values():
        loop.forget(final)
    lock = all(loop.resolved() for loop in loops.values()) and final == {loop.knob: loop.value() for loop in loops.values()}
    lock = lock and knob_key(final) in done
    lock = lock and 0 < final["code"] < CODES - 1 and 0 < final["trim"] < TRIMS - 1 and 0 < final["balance"] < BALANCES - 1
    if not lock:
        final = dict(home) if knob_key(home) in done else dict(zip(KNOBS, list(done)[-1]))
    final_run = done[knob_key(final)]
    final_waves = final_run["waves"]
    print(f"dll: lock {int(lock)}, code {final['code']}, trim {final['trim']}, balance {final['balance']}", flush=True)

    # Eight phases at the final codes, from the final decision run
    start = AVERAGE_START + AVERAGE_SPAN + HOLD_MARGIN
    edges = dll_measure.tap_edges(final_waves, vdd / 2, start)
    errors = dll_measure.phase_errors(edges)
    worst_phase, worst_error = dll_measure.worst(errors)
    for phase, error in errors.items():
        figures[f"phase_error_{phase:03d}_deg"] = error
    final_figures = tap_figures(final_waves, vdd, start)
    figures.update(stage_delay_ps=final_figures["stage"] * 1e12, ckd0_duty_ps=final_figures["duty_ckd0"] * 1e12,
                   ckd225_duty_ps=final_figures["duty_ckd225"] * 1e12, ck_in_duty_ps=final_figures["duty_ck_in"] * 1e12,
                   tap_swing_fraction=final_figures["swing"], worst_phase_deg=worst_phase)
    # Compare ck_in's mean over the last two periods with its mean in the averaging window, as a check of the start
    end = float(final_waves["time"][-1]) - 0.1e-9
    late = dll_measure.window_mean(final_waves["time"], final_waves["ck_in"], end - 2 * PERIOD, end)
    figures["ck_in_drift_ps"] = (late - float(final_waves["avg_ck_in"][-1])) / vdd * PERIOD * 1e12
    figures.update(dll_code=final["code"], rck_duty_code=final["trim"], balance_code=final["balance"],
                   decision_runs=runs_made(), lock=int(lock))
    for name, loop in loops.items():
        straight, crossed = loop.crossings() if loop.decisions else (None, None)
        figures[f"{name}_decisions"] = len(loop.decisions)
        if straight is not None and crossed is not None:
            figures[f"{name}_offset_band_codes"] = abs(straight - crossed)

    # Long-settle check at the final codes, both sides of every filter started at one level
    if arguments.check_settle:
        settle = arguments.check_settle * 1e-9
        runs = {}
        for tap in ("ckd225", "ckd0"):
            text, saved, pairs, _ = decision_run(setting, final, settle=settle, common=True, taps=(tap,))
            runs[f"check_{tap}"] = (text, saved, pairs)
        waves = simulate(setting, {name: value[:2] for name, value in runs.items()})
        short = loop_pairs(final_run["pairs"])
        agree = total = 0
        for tap in ("ckd225", "ckd0"):
            up, high, phase_mv, duty_mv = read_pair(waves[f"check_{tap}"], vdd, runs[f"check_{tap}"][2][0][1])
            if tap not in short:
                print(f"dll: long settle on {tap}: the run at the final codes took no {tap} pair to compare", flush=True)
                continue
            agree += (up == short["phase"][0]) + (high == short[tap][1])
            total += 2
            print(f"dll: long settle on {tap}: phase {int(up[0])}{int(up[1])} ({phase_mv:+.2f} mV), duty {int(high[0])}{int(high[1])} "
                  f"({duty_mv:+.2f} mV), short-settle phase {int(short['phase'][0][0])}{int(short['phase'][0][1])}, "
                  f"duty {int(short[tap][1][0])}{int(short[tap][1][1])}", flush=True)
        figures["check_agreement"] = agree / total if total else 0.0
    figures["cpu_s"] = cpu_seconds()

    # A failed lock reads as the largest phase error.
    figures["phase_error_at_final_codes_deg"] = worst_error
    figures["phase_error_deg"] = worst_error if lock else 180.0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
