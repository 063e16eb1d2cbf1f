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

# CKD0 duty per balance step until two runs differ in balance, from the trim's span of 16 ps each way
BALANCE_PRIOR = 1e-12

# code ranges
CODES = 512
TRIMS = 64
BALANCES = 32
TRIM_MID = 32
BALANCE_MID = 16

# open-loop runs: codes either side of the expected lock, and their measuring window
OPEN_LOOP_CODES = (48, 176)
OPEN_LOOP_TRIMS = (24, 40)
OPEN_LOOP_BALANCES = (16, 16)
OPEN_LOOP_STOP = 14e-9
OPEN_LOOP_WINDOW = 6e-9

# Decision runs: the filters are held at their expected common level through start-up, then settle before each swapped pair.
# The duty detector first decides CKD225, then is switched to CKD0 and held again for 2 ns.
FILTER_RELEASE = 6e-9
FIRST_PAIR = 20e-9
TAP_SWITCH = 26e-9
SECOND_RELEASE = 28e-9
SECOND_PAIR = 42e-9
PAIR_SPACING = 8e-9
READ_DELAY = 1.6e-9
EXTRA_RUNS = 3
DUTY_SPAN = 3

# final measurement
FINAL_STOP = 16e-9
FINAL_WINDOW = 8e-9

TAPS = ["ckd0", "ckd225", "ckd90", "ckd315"]
SUPPLIES = ["vdd_clk", "vdd_rckterm"]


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


def with_duty_load(text):
    """Netlist text with the duty detector's matching load, which signoff's netlist leaves out because no listed cell uses it."""
    if re.search(r"(?m)^\.subckt dll_duty_detector_load ", text):
        return text
    source = (ROOT / "circuits/clock/dll_duty_detector.spice").read_text()
    body = re.search(r"(?ms)^\.subckt dll_duty_detector_load .*?^\.ends", source)
    if not body:
        raise ValueError("circuits/clock/dll_duty_detector.spice holds no dll_duty_detector_load")
    return text + "\n" + body[0] + "\n"


def forced_offset(text, millivolts):
    """Netlist text with a source in series with each detector strongarm's positive input."""
    if millivolts == 0:
        return text
    count = 0
    for cell in ("dll_phase_detector", "dll_duty_detector"):
        body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)
        if not body:
            raise ValueError(f"netlist holds no {cell}")
        changed, found = re.subn(r"(?m)^xcompare sense_p ", "xcompare sense_forced ", body[0])
        if found != 1:
            raise ValueError(f"{cell} has no strongarm on sense_p")
        changed = changed.replace("\n.ends", f"\nvforced_offset sense_forced sense_p dc {millivolts * 1e-3:g}\n.ends", 1)
        text = text.replace(body[0], changed)
        count += found
    return text


def bus(name, value, width):
    """Tie lines for one code bus."""
    return [f"v{name}{bit} {name}{bit} 0 {{vdd*{(value >> bit) & 1}}}" for bit in range(width)]


def pulses(name, times, width, vdd):
    """A PWL source of pulses behind 200 ohm with 50 ps edges."""
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6g} 0", f"{time + 50e-12:.6g} {vdd}", f"{time + width:.6g} {vdd}", f"{time + width + 50e-12:.6g} 0"]
    return [f"v{name} {name}_source 0 pwl({' '.join(points)})", f"r{name} {name}_source {name} 200"]


def deck(setting, codes, stop, window, strobes=(), tap_sel=((0, 0),), holds=None, probes=()):
    """One transient of the read-clock path, the DLL, its loads and both detectors."""
    vdd = setting["vdd"]
    lines = ["nervelane DLL bench", f".include {setting['header']}", f".include {setting['cells']}",
             f".include {ROOT}/benches/byte_load.spice", f".include {ROOT}/benches/dram_model.spice",
             f".include {setting['channel']}", f".param vdd={vdd}", ""]

    # supplies
    lines += [f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES] + ["vvss vss 0 0"]

    # forwarded read clock through the DRAM driver and the channel
    lines += [f"vrck_drive rck_drive 0 pulse(0 {{vdd}} 0 {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
              "xdram_rck rck_pad rck_drive dram_model", "xch_rck rck rck_pad channel",
              "xpad_rck rck rck_core vdd_rckterm vss pad_esd"]

    # one termination leg on, the predriver in ODT mode
    pu = " ".join(f"pu_code{bit}" for bit in range(6))
    pug = " ".join(f"rck_pug{leg}_{bit}" for leg in range(5) for bit in range(7))
    pdg = " ".join(f"rck_pdg{leg}_{bit}" for leg in range(5) for bit in range(7))
    lines += [f"xrck_pre vss vss vdd_rckterm {pu} {pu} vss vss vss vss vss {' '.join(f'rck_leg_en{bit}' for bit in range(5))} {pdg} {pug} vdd_rckterm vss tx_predriver",
              f"xrck_pu rck_core {pug} vdd_rckterm vss odt_pullup"]
    lines += bus("pu_code", setting["pu_code"], 6) + bus("rck_leg_en", 1, 5)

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

    # the byte's load, this pin's phase select and trim
    lines += [f"xbyte_tap_{tap} {tap} vdd_clk vss byte_tap_load" for tap in TAPS]
    lines += ["xbyte_trim vbn vbp vdd_clk vss byte_trim_load",
              "xsel ckd0 ckd90 ckd225 ckd315 phase0 phase1 phase2 ck_en ckp ckn vdd_clk vss phase_select",
              "xtrim ckp ckn vbn vbp trim0 trim1 trim2 trim3 ck ckb vdd_clk vss clock_trim", "vck_en ck_en 0 {vdd}",
              "cck ck vss 40f $ two slicer clocks and 100 um", "cckb ckb vss 40f $ two slicer clocks and 100 um"]
    lines += bus("phase", setting["phase"], 3) + bus("trim", setting["clock_trim"], 4)

    # detectors and the duty detector's matching loads
    lines += ["xphase ckd0 ckd90 ckd225 ckd315 swap strobe up vdd_clk vss dll_phase_detector",
              "xduty ckd0 ckd225 tap_sel swap strobe high vdd_clk vss dll_duty_detector",
              "xduty_load90 ckd90 vdd_clk vss dll_duty_detector_load", "xduty_load315 ckd315 vdd_clk vss dll_duty_detector_load"]
    select = " ".join(f"{time:.6g} {vdd * level}" for time, level in tap_sel)
    lines += [f"vtap_sel tap_sel_source 0 pwl({select})", "rtap_sel tap_sel_source tap_sel 200"]
    lines += pulses("strobe", [time for time, _ in strobes], 1.5e-9, vdd)
    lines += pulses("swap", [time - PAIR_SPACING / 4 for time, crossed in strobes if crossed], PAIR_SPACING / 2, vdd)

    # Hold each filter at its expected level through start-up, because the taps stand still at the operating point
    # and the receiver's coupling settles for a few ns, which would push the filters by tens of mV.
    if holds:
        lines += [".model filter_hold sw vt={vdd/2} vh=0.1 ron=100 roff=1e12"]
        lines.append(".ic " + " ".join(f"v({node})={windows[0][2]:.6g}" for node, windows in holds.items()))
        for index, (node, windows) in enumerate(holds.items()):
            control, level = ["0 {vdd}"], [f"0 {windows[0][2]:.6g}"]
            for number, (begin, end, value) in enumerate(windows):
                if number:
                    control += [f"{begin:.6g} 0", f"{begin + 50e-12:.6g} {{vdd}}"]
                    level += [f"{begin - 100e-12:.6g} {windows[number - 1][2]:.6g}", f"{begin - 50e-12:.6g} {value:.6g}"]
                control += [f"{end:.6g} {{vdd}}", f"{end + 50e-12:.6g} 0"]
            lines += [f"vhold_control{index} hold_control{index} 0 pwl({' '.join(control)})",
                      f"vhold{index} hold{index} 0 pwl({' '.join(level)})",
                      f"shold{index} {node} hold{index} hold_control{index} 0 filter_hold"]

    # transient and text dump
    saved = ["v(ck_in)", *(f"v({tap})" for tap in TAPS), *probes]
    lines += ["", ".options method=gear reltol=1e-3 klu", f".tran 5p {stop:.6g} {stop - window:.6g} 10p", ".save " + " ".join(saved),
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
            fatal = spicerun.FATAL.search(text)
            if process.returncode != 0 or fatal or not (run / "waves.txt").exists():
                print(f"dll: ngspice failed in {run}: {fatal[0] if fatal else process.returncode}", file=sys.stderr)
                sys.exit(2)
            waves = measure.read_columns(run / "waves.txt", ["time", *saved])
            keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
            results[name] = {key.removeprefix("v(").removesuffix(")"): value[keep] for key, value in waves.items()}
            print(f"dll: {name} done", flush=True)
    return results


def open_loop_figures(waves, vdd, start):
    """Stage delay, tap-to-tap intervals and duties of one run, from its edges after start."""
    edges = dll_measure.tap_edges(waves, vdd / 2, start, TAPS + ["ck_in"])
    figures = {"stage": dll_measure.stage_delay(edges)}
    for tap in TAPS + ["ck_in"]:
        figures[f"duty_{tap}"] = dll_measure.duty_error(edges[tap, "rise"], edges[tap, "fall"])
    figures["swing"] = min(float(np.max(waves[tap]) - np.min(waves[tap])) / vdd for tap in TAPS)

    # mixer high times that set the phase detector's filters
    def span(first, second, direction, opposite):
        starts = edges[first, direction]
        ends = edges[second, opposite]
        return float(np.mean([ends[ends > time][0] - time for time in starts if np.any(ends > time)]))

    figures["ref_high"] = span("ckd0", "ckd90", "rise", "rise") + span("ckd0", "ckd90", "fall", "fall")
    figures["late_high"] = span("ckd225", "ckd315", "fall", "fall") + span("ckd225", "ckd315", "rise", "rise")
    return figures


class Plant:
    """Linear view of the line from the runs so far, refitted after every run.

    Stage current is fitted against code and balance, CKD225 duty against trim and code, and CKD0 duty against
    balance, trim and code. A term that the runs cannot yet resolve keeps its prior.
    """

    def __init__(self, observations):
        self.observations = list(observations)

    def add(self, codes, figures):
        self.observations.append((codes, figures))

    @staticmethod
    def effective(figures):
        """Stage delay that the phase detector sees, from the two mixers' high times."""
        return (figures["ref_high"] + figures["late_high"]) / 8

    def _fit(self, target, knobs, priors):
        """Least-squares offset and slopes of target against knobs; knobs the runs do not vary keep their prior."""
        rows = np.array([[codes[knob] for knob in knobs] for codes, _ in self.observations], dtype=float)
        values = np.array([target(figures) for _, figures in self.observations], dtype=float)
        slopes = np.array(priors, dtype=float)
        varied = [index for index in range(len(knobs)) if np.ptp(rows[:, index]) > 0]

        # Drop the last knobs while the runs cannot tell them apart, as when both open-loop runs move code and trim.
        while True:
            fixed = [index for index in range(len(knobs)) if index not in varied]
            residual = values - rows[:, fixed] @ slopes[fixed]
            matrix = np.column_stack([np.ones(len(values)), rows[:, varied]])
            solution, _, rank, _ = np.linalg.lstsq(matrix, residual, rcond=None)
            if rank == matrix.shape[1]:
                break
            varied = varied[:-1]
        slopes[varied] = solution[1:]
        return solution[0], dict(zip(knobs, slopes))

    def _predict(self, target, knobs, priors, point):
        offset, slopes = self._fit(target, knobs, priors)
        return offset + sum(slopes[knob] * point[knob] for knob in knobs), slopes

    def current(self, code, balance):
        """Inverse effective stage delay at a code and balance."""
        value, _ = self._predict(lambda f: 1 / self.effective(f), ("code", "balance"), (0.0, 0.0), {"code": code, "balance": balance})
        return value

    def duty(self, tap, trim, balance, code):
        point = {"code": code, "trim": trim, "balance": balance}
        if tap == "ckd225":
            return self._predict(lambda f: f["duty_ckd225"], ("trim", "code", "balance"), (0.0, 0.0, 0.0), point)[0]
        return self._predict(lambda f: f["duty_ckd0"], ("balance", "trim", "code"), (BALANCE_PRIOR, 0.0, 0.0), point)[0]

    def mixer(self, code, balance):
        """Expected high times of the two inverted mixer outputs, scaled from the nearest run."""
        near_codes, near = min(self.observations, key=lambda item: abs(item[0]["code"] - code) + abs(item[0]["balance"] - balance))
        scale = self.current(near_codes["code"], near_codes["balance"]) / self.current(code, balance)
        return near["ref_high"] * scale, PERIOD - near["late_high"] * scale

    def start(self, code, trim, balance):
        """Code, trim and balance where the fits put the three crossings, found by a few fixed-point passes."""
        for _ in range(4):
            _, stage = self._fit(lambda f: 1 / self.effective(f), ("code", "balance"), (0.0, 0.0))
            code = code + (1 / TARGET_DELAY - self.current(code, balance)) / stage["code"]
            _, first = self._fit(lambda f: f["duty_ckd225"], ("trim", "code", "balance"), (0.0, 0.0, 0.0))
            trim = trim - self.duty("ckd225", trim, balance, code) / first["trim"] if first["trim"] else TRIM_MID
            _, second = self._fit(lambda f: f["duty_ckd0"], ("balance", "trim", "code"), (BALANCE_PRIOR, 0.0, 0.0))
            balance = balance - self.duty("ckd0", trim, balance, code) / second["balance"] if second["balance"] else BALANCE_MID
            code, trim, balance = min(max(code, 0), CODES - 1), min(max(trim, 0), TRIMS - 1), min(max(balance, 0), BALANCES - 1)
        return code, trim, balance


class Loop:
    """Swapped-pair decisions of one bang-bang loop, kept by the value of its knob."""

    def __init__(self, name, knob, limit, sign, start, reach):
        self.name, self.knob, self.limit, self.sign, self.reach = name, knob, limit, sign, reach
        self.start = min(max(start, 0), limit - 1)
        self.decisions = {}
        self.codes = {}

    def decide(self, value, straight_raw, crossed_raw, code=None):
        """Directions (+1 raise, -1 lower) of the straight and the swap-corrected crossed decision."""
        straight = self.sign * (1 if straight_raw else -1)
        crossed = self.sign * (-1 if crossed_raw else 1)
        self.decisions[value] = (straight, crossed)
        self.codes[value] = code

    def forget(self, code, span):
        """Drop decisions taken more than span codes from code, since the taps' duty moves with the code."""
        for value in [value for value, taken in self.codes.items() if taken is not None and abs(taken - code) > span]:
            del self.decisions[value], self.codes[value]

    def _need(self, kind):
        """The crossing of one kind, or the value still to try for it."""
        values = sorted(self.decisions)
        directions = [self.decisions[value][kind] for value in values]
        for low, high, down, up in zip(values, values[1:], directions, directions[1:]):
            if down > 0 and up < 0:
                return (low + 0.5, None) if high - low == 1 else (None, (low + high) // 2)
        # Step to the estimate, or double the step once past it, but no further than reach, since an estimate from few runs can jump.
        if all(direction > 0 for direction in directions):
            beyond = sum(value >= int(np.floor(self.start)) for value in values)
            target = min(max(values[-1] + 2 ** max(beyond - 1, 0), int(np.floor(self.start))), values[-1] + self.reach)
        else:
            beyond = sum(value <= int(np.floor(self.start)) + 1 for value in values)
            target = max(min(values[0] - 2 ** max(beyond - 1, 0), int(np.floor(self.start)) + 1), values[0] - self.reach)
        return None, min(max(target, 0), self.limit - 1)

    def next_value(self):
        """Value for the next decision, or None once both crossings are bracketed by neighbours."""
        if not self.decisions:
            return int(self.start)
        for kind in (0, 1):
            crossing, target = self._need(kind)
            if crossing is None:
                return None if target in self.decisions else target
        return None

    def resolved(self):
        return bool(self.decisions) and all(self._need(kind)[0] is not None for kind in (0, 1))

    def crossings(self):
        return [self._need(kind)[0] for kind in (0, 1)]

    def value(self):
        """The mean of the two crossings once bracketed, else the best guess so far."""
        if self.resolved():
            return min(max(int(np.floor(np.mean(self.crossings()) + 0.5)), 0), self.limit - 1)
        return min(max(int(round(self.start)), 0), self.limit - 1)


def decision_run(setting, plant, codes):
    """Deck of two swapped pairs: phase and CKD225 duty, then CKD0 duty after the tap switch."""
    # Both phase filters start at the same level, so the sign of each phase decision comes from the detector's own filters.
    # The duty detector's second filter section barely moves in 14 ns from a common start, so its tap side starts at the
    # duty that the runs so far predict and the reference side at half the supply.
    vdd = setting["vdd"]
    ref_high, late_high = plant.mixer(codes["code"], codes["balance"])
    common = vdd * (ref_high + late_high) / (2 * PERIOD)
    holds = {"xphase.filter_ref": [(0, FILTER_RELEASE, common)], "xphase.filter_late": [(0, FILTER_RELEASE, common)]}
    first = plant.duty("ckd225", codes["trim"], codes["balance"], codes["code"])
    second = plant.duty("ckd0", codes["trim"], codes["balance"], codes["code"])
    tap_side = [(0, FILTER_RELEASE, vdd * (0.5 + first / PERIOD)), (TAP_SWITCH, SECOND_RELEASE, vdd * (0.5 + second / PERIOD))]
    reference_side = [(0, FILTER_RELEASE, vdd / 2), (TAP_SWITCH, SECOND_RELEASE, vdd / 2)]
    for node in ("xduty.filter_high", "xduty.tap_middle"):
        holds[node] = tap_side
    for node in ("xduty.filter_low", "xduty.reference_middle"):
        holds[node] = reference_side
    strobes = [(FIRST_PAIR, False), (FIRST_PAIR + PAIR_SPACING / 2, True), (SECOND_PAIR, False), (SECOND_PAIR + PAIR_SPACING / 2, True)]
    stop = SECOND_PAIR + PAIR_SPACING
    text, saved = deck(setting, codes, stop, stop - FILTER_RELEASE, strobes, tap_sel=((0, 1), (TAP_SWITCH, 1), (TAP_SWITCH + 50e-12, 0)),
                       holds=holds, probes=["v(up)", "v(high)"])
    return text, saved, [time + READ_DELAY for time, _ in strobes]


def read_decisions(waves, vdd, instants):
    """Raw phase and duty decisions at each read instant."""
    up = measure.sample(waves["time"], waves["up"], instants) > vdd / 2
    high = measure.sample(waves["time"], waves["high"], instants) > vdd / 2
    return [bool(value) for value in up], [bool(value) for value in high]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description="DLL lock and phase error on the transistor read-clock path")
    parser.add_argument("--offset-mv", type=float, default=0.0, help="force each detector strongarm's offset (mV)")
    parser.add_argument("--start-code", type=int, help="decide first at this bias DAC code, as from reset")
    parser.add_argument("--corner", choices=sorted(spicerun.CORNERS), help="corner of a run by hand")
    parser.add_argument("--dir", help="run folder of a run by hand")
    parser.add_argument("--parallel", type=int, choices=(1, 2), default=1, help="ngspice runs at once")
    parser.add_argument("--runs", type=int, default=2 + EXTRA_RUNS, help="decision runs at most")
    arguments = parser.parse_args()

    corner, folder, header, cells, vdd = corner_settings(arguments.dir, arguments.corner)
    print(f"dll: corner {corner}, runs in {folder}", flush=True)
    channel = rlgc.write_netlist(folder / "channel.spice")
    bench_cells = folder / "cells_bench.spice"
    bench_cells.write_text(forced_offset(with_duty_load(Path(cells).read_text()), arguments.offset_mv))
    cells = bench_cells
    if arguments.offset_mv:
        print(f"dll: detector strongarm offset forced to {arguments.offset_mv:g} mV", flush=True)
    setting = {"vdd": vdd, "header": header, "cells": cells, "channel": channel, "folder": folder,
               "pu_code": 20, "phase": 3, "clock_trim": 6, "parallel": arguments.parallel}
    figures = {}

    # Open-loop runs at two codes
    print("dll: open-loop runs", flush=True)
    runs = {}
    points = []
    for index in range(2):
        codes = {"code": OPEN_LOOP_CODES[index], "trim": OPEN_LOOP_TRIMS[index], "balance": OPEN_LOOP_BALANCES[index]}
        runs[f"open_loop{index}"] = deck(setting, codes, OPEN_LOOP_STOP, OPEN_LOOP_WINDOW)
        points.append(codes)
    waves = simulate(setting, runs)
    first = open_loop_figures(waves["open_loop0"], vdd, OPEN_LOOP_STOP - OPEN_LOOP_WINDOW)
    second = open_loop_figures(waves["open_loop1"], vdd, OPEN_LOOP_STOP - OPEN_LOOP_WINDOW)
    plant = Plant([(points[0], first), (points[1], second)])
    start_code, start_trim, start_balance = plant.start(np.mean(OPEN_LOOP_CODES), TRIM_MID, BALANCE_MID)
    for index, values in enumerate((first, second)):
        figures[f"open_loop{index}_stage_ps"] = values["stage"] * 1e12
        figures[f"open_loop{index}_ckd225_duty_ps"] = values["duty_ckd225"] * 1e12
        figures[f"open_loop{index}_ckd0_duty_ps"] = values["duty_ckd0"] * 1e12
    figures.update(start_code=start_code, start_trim=start_trim, start_balance=start_balance)
    print(f"dll: start code {start_code:.1f}, receiver trim {start_trim:.1f}, balance {start_balance:.1f}", flush=True)

    loops = {"phase": Loop("phase", "code", CODES, 1, start_code, 16),
             "ckd225": Loop("ckd225", "trim", TRIMS, -1, start_trim, 4),
             "ckd0": Loop("ckd0", "balance", BALANCES, -1, start_balance, 4)}

    # Decision from a given code, as from reset
    if arguments.start_code is not None:
        codes = {"code": arguments.start_code, "trim": loops["ckd225"].value(), "balance": loops["ckd0"].value()}
        text, saved, instants = decision_run(setting, plant, codes)
        waves = simulate(setting, {"from_code": (text, saved)})["from_code"]
        up, _ = read_decisions(waves, vdd, instants)
        swing = open_loop_figures(waves, vdd, FILTER_RELEASE + 2e-9)["swing"]
        figures["from_code_raise"] = int(up[0] and not up[1])
        figures["from_code_swing_fraction"] = swing
        print(f"dll: at code {arguments.start_code} the pair says {'raise' if figures['from_code_raise'] else 'not raise'}, "
              f"tap swing {swing:.3f} of the supply", flush=True)

    # Swapped pairs at the codes either side of each crossing
    for count in range(arguments.runs):
        for name in ("ckd225", "ckd0"):
            loops[name].forget(loops["phase"].value(), DUTY_SPAN)
        wanted = {name: loop.next_value() for name, loop in loops.items()}
        if all(value is None for value in wanted.values()):
            break
        codes = {loop.knob: (loop.value() if wanted[name] is None else wanted[name]) for name, loop in loops.items()}
        name = f"decide{count}"
        text, saved, instants = decision_run(setting, plant, codes)
        waves = simulate(setting, {name: (text, saved)})[name]
        up, high = read_decisions(waves, vdd, instants)
        loops["phase"].decide(codes["code"], up[0], up[1])
        loops["ckd225"].decide(codes["trim"], high[0], high[1], codes["code"])
        loops["ckd0"].decide(codes["balance"], high[2], high[3], codes["code"])
        print(f"dll: pairs {count} at code {codes['code']}, trim {codes['trim']}, balance {codes['balance']}: "
              f"phase {int(up[0])}{int(up[1])}, CKD225 duty {int(high[0])}{int(high[1])}, CKD0 duty {int(high[2])}{int(high[3])}", flush=True)

        # Refine the start estimates with this run's taps
        plant.add(codes, open_loop_figures(waves, vdd, FILTER_RELEASE + 2e-9))
        estimate = plant.start(codes["code"], codes["trim"], codes["balance"])
        for loop, value in zip(loops.values(), estimate):
            loop.start = min(max(value, 0), loop.limit - 1)

    # Final codes by the offset band rule
    lock = all(loop.resolved() for loop in loops.values())
    final = {loop.knob: loop.value() for loop in loops.values()}
    lock = lock and 0 < final["code"] < CODES - 1 and 0 < final["trim"] < TRIMS - 1 and 0 < final["balance"] < BALANCES - 1
    print(f"dll: lock {int(lock)}, code {final['code']}, trim {final['trim']}, balance {final['balance']}", flush=True)

    # Eight phases at the final codes
    waves = simulate(setting, {"final": deck(setting, final, FINAL_STOP, FINAL_WINDOW)})["final"]
    edges = dll_measure.tap_edges(waves, vdd / 2, FINAL_STOP - FINAL_WINDOW)
    errors = dll_measure.phase_errors(edges)
    worst_phase, worst_error = dll_measure.worst(errors)
    for phase, error in errors.items():
        figures[f"phase_error_{phase:03d}_deg"] = error
    final_figures = open_loop_figures(waves, vdd, FINAL_STOP - FINAL_WINDOW)
    figures.update(stage_delay_ps=final_figures["stage"] * 1e12, ckd0_duty_ps=final_figures["duty_ckd0"] * 1e12,
                   ckd225_duty_ps=final_figures["duty_ckd225"] * 1e12, ck_in_duty_ps=final_figures["duty_ck_in"] * 1e12,
                   tap_swing_fraction=final_figures["swing"], worst_phase_deg=worst_phase)
    figures.update(dll_code=final["code"], rck_duty_code=final["trim"], balance_code=final["balance"],
                   decisions=sum(len(loop.decisions) for loop in loops.values()), lock=int(lock))
    for name, loop in loops.items():
        straight, crossed = loop.crossings()
        figures[f"{name}_decisions"] = len(loop.decisions)
        if straight is not None and crossed is not None:
            figures[f"{name}_offset_band_codes"] = abs(straight - crossed)
    figures["cpu_s"] = cpu_seconds()

    # A failed lock reads as the largest phase error.
    figures["phase_error_at_final_codes_deg"] = worst_error
    figures["phase_error_deg"] = worst_error if lock else 180.0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
