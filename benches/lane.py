#!/usr/bin/env python3
"""Lane bench"""

import argparse
import json
import os
import resource
import subprocess
import sys
import time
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
OPEN_ABOVE = 0.05
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# write run timing, seconds
TX_RESET_RELEASE = 4.3e-9
WORD_PERIOD = 4e-9
FIRST_WORD_EDGE = 8e-9
IDLE_WORDS = 2
WRITE_WORDS = 16
WRITE_STOP = 88e-9

# read run timing, seconds
RCK_START = 1e-9
RX_RESET_RELEASE = 4.1e-9
READ_START = 14e-9
READ_TAIL = 9e-9
READ_STOP = READ_START + BITS * UI + READ_TAIL

# transient control of each run
# The read run takes trapezoidal steps with trtol 20, which halves its timepoints. Against the reference control
# (--reference-step) at typical it stays within 3 mV of eye height, 0.005 UI of width, 2 ps of sampling instant and
# 0.5 % of any supply's energy, with the same bits. The write run keeps the reference, since it fits its budget.
STEP_CONTROL = {"write": {"method": "gear", "trtol": 7, "max_step": 10e-12},
                "read": {"method": "trap", "trtol": 20, "max_step": 20e-12}}
REFERENCE_CONTROL = {"method": "gear", "trtol": 7, "max_step": 10e-12}

WRITE_SUPPLIES = ["vdd_tx", "vdd_drv", "vdd_rx"]
READ_SUPPLIES = ["vdd_tx", "vdd_drv", "vdd_rx", "vdd_rck", "vdd_clk", "vdd_det", "vdd_rckterm"]
WRITE_PROBES = ["v(xdram.die)", "v(dq)", *(f"i(v{name})" for name in WRITE_SUPPLIES), "i(vdram)"]
TAPS = ["ckd0", "ckd225", "ckd90", "ckd315"]
READ_PROBES = ["v(dq_core)", "v(ck)", "v(ckb)", "v(ck250_rx)", "v(vth_hi)", "v(vth_lo)", *(f"v(q{bit})" for bit in range(8)),
               *(f"i(v{name})" for name in READ_SUPPLIES), "i(vvdd_byte)", "v(ck_in)", *(f"v({tap})" for tap in TAPS)]
CLOCK_PERIOD = 1e-9

# code buses of the lane and their widths
CODE_WIDTHS = {"pd_code": 6, "pu_code": 6, "leg_en": 5, "odt_leg_en": 5, "sel_hi": 7, "sel_lo": 7, "sel_ref": 7,
               "dll_code": 9, "balance": 5, "rck_duty": 6, "phase": 3, "trim": 4}


def corner_settings(folder=None):
    """Corner, folder, header and cells, from signoff or for a run by hand."""
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if corner not in spicerun.CORNERS:
        raise ValueError(f"unknown corner {corner!r}, expected one of {', '.join(sorted(spicerun.CORNERS))}")
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"])
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = Path(folder).resolve() if folder else ROOT / "build/runs/lane" / corner
        header, cells, vdd = spicerun.by_hand(corner, folder)
    return corner, folder, header, cells, vdd


def check_codes(codes):
    """The codes as whole numbers, after checking that every bus has one inside its range."""
    checked = {}
    for name, width in CODE_WIDTHS.items():
        if name not in codes:
            raise ValueError(f"code {name} is missing")
        value = codes[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** width:
            raise ValueError(f"code {name} = {value!r} lies outside 0 to {2 ** width - 1}")
        checked[name] = int(value)
    return checked


def first_cut_codes():
    """Codes chosen by hand at typical for the first cut, with the trims at their centres."""
    table = tomllib.loads((ROOT / "benches/codes.toml").read_text())["typical"]
    return dict({key: value for key, value in table.items() if key in CODE_WIDTHS}, balance=16, rck_duty=32)


def bus(name, value, width):
    """Tie lines for one code bus."""
    return [f"v{name}{bit} {name}{bit} 0 {{vdd*{(value >> bit) & 1}}}" for bit in range(width)]


def code_lines(codes, names):
    """Tie lines for the named buses."""
    return [line for name in names for line in bus(name, codes[name], CODE_WIDTHS[name])]


def write_pattern():
    """Bits of the write burst, idle ones around the PRBS."""
    prbs = stimulus.prbs7(BITS, seed=0x7F)
    bits = [1] * (8 * IDLE_WORDS) + list(prbs) + [1] * (8 * WRITE_WORDS - BITS) + [1] * 16
    return prbs, bits


def read_pattern():
    """Bits of the read burst."""
    return stimulus.prbs7(BITS, seed=0x35)


def read_launches():
    """Instants where the DRAM driver's edge into each read bit begins, the time origin of the model's plant."""
    return READ_START + UI * np.arange(BITS)


def preamble(title, vdd, header, cells, fragment, channel_file, supplies, bench_parts):
    """Includes, supplies and the DRAM's channel."""
    lines = [title, f".include {header}", f".include {cells}", f".include {ROOT}/circuits/{fragment}",
             f".include {ROOT}/benches/dram_model.spice", *(f".include {part}" for part in bench_parts), f".include {channel_file}",
             f".param vdd={vdd}", ""]

    # supplies, the bench's own last
    lines += [f"v{name} {name} 0 {{vdd}}" for name in supplies + ["vdd_bench", "vdd_byte"]] + ["vvss vss 0 0"]
    lines += ["xdram dram_pad dram_drive dram_model", "xch_dq dq dram_pad channel"]
    return lines


def finish(lines, stop, control, probes):
    """Transient, saved vectors and the text dump."""
    # Every node gets 1 Tohm to ground, because code-switched fingers leave floating nets that make the operating point singular.
    lines += ["", f".options method={control['method']} trtol={control['trtol']} reltol=1e-3 klu rshunt=1e12",
              f".tran 2p {stop:.6g} 0 {control['max_step']:.3g}",
              ".save " + " ".join(probes), ".control", "run", "set wr_singlescale", "set wr_vecnames",
              "wrdata waves.txt " + " ".join(probes), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write_deck(vdd, header, cells, codes, channel_file, control=None):
    """The write burst: serialiser to the DRAM pad, with the DRAM terminating."""
    _, write_bits = write_pattern()
    words = [write_bits[index:index + 8] for index in range(0, len(write_bits), 8)]
    lines = preamble("nervelane lane write burst", vdd, header, cells, "lane_write.spice", channel_file, WRITE_SUPPLIES,
                     [KIT_CELLS, ROOT / "benches/sources.spice"])

    # clocks and gearbox registers
    lines += ["xck1g ck1g vdd_bench 0 clock_source period=1n delay=0", "xck250 ck250 vdd_bench 0 clock_source period=4n delay=0"]
    for bit in range(8):
        sequence = [word[bit] for word in words]
        lines.append(f"vdn{bit} dn{bit} 0 pwl({stimulus.pwl(sequence, WORD_PERIOD, 100e-12, 0, vdd, FIRST_WORD_EDGE - 2e-9)})")
    lines.append("xword ck250 " + " ".join(f"dn{bit}" for bit in range(8)) + " " + " ".join(f"d{bit}" for bit in range(8)) + " vdd_bench 0 word_source")

    # mode, reset and codes
    lines += [f"vtx_rst tx_rst_n 0 pwl(0 0 {TX_RESET_RELEASE} 0 {TX_RESET_RELEASE + 100e-12} {vdd})",
              "vdrv drv_en 0 {vdd}", "vodt odt_en 0 0", "vth_idle vth_idle 0 {0.75*vdd}"]
    lines += code_lines(codes, ["pd_code", "pu_code", "leg_en", "odt_leg_en"])

    # DRAM terminates to VDD through its driver
    lines.append("vdram dram_drive 0 {vdd}")
    return finish(lines, WRITE_STOP, control or STEP_CONTROL["write"], WRITE_PROBES)


def read_deck(vdd, header, cells, codes, channel_file, control=None):
    """The read burst: DRAM driver and read clock to the deserialiser words."""
    read_bits = read_pattern()
    lines = preamble("nervelane lane read burst", vdd, header, cells, "lane_read.spice", channel_file, READ_SUPPLIES,
                     [ROOT / "benches/byte_load.spice"])

    # mode, reset and codes
    lines += [f"vrx_rst rx_rst_n 0 pwl(0 0 {RX_RESET_RELEASE} 0 {RX_RESET_RELEASE + 100e-12} {vdd})",
              "vdrv drv_en 0 0", "vodt odt_en 0 {vdd}", "vrck_en rck_en 0 {vdd}", "vck_en ck_en 0 {vdd}"]
    lines += code_lines(codes, ["pd_code", "pu_code", "leg_en", "odt_leg_en", "sel_hi", "sel_lo", "sel_ref",
                                "dll_code", "balance", "rck_duty", "phase", "trim"])

    # park the DLL detectors
    lines += ["vdetector_swap detector_swap 0 0", "vdetector_strobe detector_strobe 0 0", "vduty_tap_sel duty_tap_sel 0 0"]

    # DRAM read data
    dram_bits = [1] * int(round(READ_START / UI)) + list(read_bits) + [1] * int(round(READ_TAIL / UI) + 2)
    lines.append(f"vdram dram_drive 0 pwl({stimulus.pwl(dram_bits, UI, EDGE, 0, vdd, 0)})")

    # Hold the read clock at its mean level until it starts, so the operating point finds the receiver at its running bias.
    lines.append(f"vrck_drive rck_drive 0 pwl({stimulus.clock_pwl(1e-9, EDGE, 0, vdd, RCK_START, READ_STOP, idle=vdd / 2)})")
    lines += ["xdram_rck rck_pad rck_drive dram_model", "xch_rck rck rck_pad channel"]
    return finish(lines, READ_STOP, control or STEP_CONTROL["read"], READ_PROBES)


def start(folder, name, text):
    """Start one ngspice run in its own folder."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    if (folder / ".spiceinit").exists():
        (run / ".spiceinit").write_text((folder / ".spiceinit").read_text())
    (run / "deck.spice").write_text(text)
    log = open(run / "ngspice.log", "w")
    process = subprocess.Popen(["/usr/bin/time", "-f", "cpu_seconds %U %S", "-o", "time.txt", "ngspice", "-b", "deck.spice"],
                               cwd=run, stdout=log, stderr=subprocess.STDOUT)
    return run, process, log


def cpu_seconds(run):
    """User and system CPU seconds of one ngspice run."""
    words = (run / "time.txt").read_text().split()
    index = words.index("cpu_seconds")
    return float(words[index + 1]) + float(words[index + 2])


def simulate(folder, decks):
    """Run the decks side by side; a broken simulation stops the bench."""
    running = [start(folder, name, text) for name, text in decks.items()]
    waves, seconds = {}, {}
    for run, process, log in running:
        process.wait()
        log.close()
        print(f"lane: {run.name} run ended with status {process.returncode}", flush=True)
        if process.returncode != 0 or not (run / "waves.txt").exists():
            raise RuntimeError(f"ngspice failed, see {run / 'ngspice.log'}")
        waves[run.name] = run / "waves.txt"
        seconds[run.name] = cpu_seconds(run)
    return waves, seconds


def write_figures(waves, vdd):
    """Write burst at the DRAM die against its fixed threshold, with the sampling instant centred in the window."""
    prbs, _ = write_pattern()
    t, pad = waves["time"], waves["v(xdram.die)"]
    threshold = 0.75 * vdd

    # locate the burst by scanning launch positions a quarter UI apart
    best = None
    for offset in np.arange(0, 30e-9, UI / 4):
        first = FIRST_WORD_EDGE + offset + IDLE_WORDS * 8 * UI
        instants = first + UI * np.arange(BITS)
        if instants[-1] + UI >= t[-1]:
            break
        errors = int(np.sum(measure.decide(measure.sample(t, pad, instants), threshold) != prbs))
        if best is None or errors < best[0]:
            best = (errors, first)
    if best is None:
        raise ValueError("the write run ends before the burst")

    # centre on the error-free window at the threshold, else on the widest opening
    instants = best[1] + UI * np.arange(BITS)
    window, centre = measure.window_at_threshold(t, pad, instants, UI, prbs, threshold)
    if window == 0:
        _, centre = measure.width_at(t, pad, instants, UI, prbs, 0.0, open_above=0.0)
    instants = instants + centre

    # decide at the DRAM's threshold and measure the eye there
    padded = instants[0] + UI * np.arange(-2, BITS + 2)
    received = measure.decide(measure.sample(t, pad, padded), threshold)
    _, errors, checked = measure.align(prbs, received, 4)
    window, _ = measure.window_at_threshold(t, pad, instants, UI, prbs, threshold)
    width, _ = measure.width_at(t, pad, instants, UI, prbs, 0.0, open_above=OPEN_ABOVE)
    height = measure.height_at(t, pad, instants, prbs, 0.0)
    return {"errors": errors, "checked": checked, "height": height, "width": width, "window": window, "first": float(instants[0])}


def received_bits(t, waves, vdd):
    """Bits of the deserialiser words, each word read 100 ps before the ck250_rx rising edge that presents it."""
    edges = measure.rising_edges(t, waves["v(ck250_rx)"], vdd / 2)
    edges = edges[(edges > READ_START) & (edges < t[-1] - 50e-12)]
    words = [[int(measure.sample(t, waves[f"v(q{bit})"], [edge - 100e-12])[0] > vdd / 2) for bit in range(8)] for edge in edges]
    return measure.words_to_bits(words) if words else np.zeros(0, dtype=int)


def sampling_instants(t, waves, vdd):
    """Rising edges of CK and CKB inside the burst, in time order."""
    instants = np.sort(np.concatenate([measure.rising_edges(t, waves["v(ck)"], vdd / 2), measure.rising_edges(t, waves["v(ckb)"], vdd / 2)]))
    return instants[(instants > READ_START) & (instants < t[-1] - 1.5 * UI)]


def read_figures(waves, vdd):
    """Read burst: deserialiser words against the DRAM's bits, and the eye at the slicer input at the real CK and CKB edges."""
    sent = read_pattern()
    t = waves["time"]

    # words captured on ck250_rx
    received = received_bits(t, waves, vdd)
    _, errors, checked = measure.align(sent, received, max(len(received) - BITS, 0))

    # thresholds as simulated over the burst
    burst = (t >= READ_START) & (t <= READ_START + BITS * UI)
    high, low = float(np.mean(waves["v(vth_hi)"][burst])), float(np.mean(waves["v(vth_lo)"][burst]))
    h1, vref = (high - low) / 2, (high + low) / 2
    result = {"errors": errors, "checked": checked, "height": -1.0, "width": 0.0, "centre": 0.0, "instants": None, "h1": h1, "vref": vref}

    # each bit's own sampling edge, found by deciding the slicer input there
    instants = sampling_instants(t, waves, vdd)
    if len(instants) < BITS:
        return result
    core = waves["v(dq_core)"]
    decided = measure.decide(measure.sample(t, core, instants), vref)
    slot, _, _ = measure.align(sent, decided, len(decided) - BITS)
    window = instants[slot:slot + BITS]
    result["instants"] = window
    result["height"] = measure.height_at(t, core, window, sent, h1)
    result["width"], result["centre"] = measure.width_at(t, core, window, UI, sent, h1, open_above=OPEN_ABOVE)
    return result


def windowed(t, current, vdd, window):
    """Energy of one supply over one window."""
    return measure.energy(t, current, np.full_like(t, vdd), *window)


def energy_figures(write_waves, read_waves, write_first, vdd):
    """Energy by supply over both bursts, in joules."""
    # Each direction is simulated on its own, so a block idle in one burst is charged at its idle power there:
    # the write run's transmitter over the idle words ahead of its burst, the read run's receiver and clock path over its whole burst.
    # The idle window is one 250 MHz period of idle ones, ending two bits before the burst, so every clock averages over whole cycles.
    write_window = (write_first - UI / 2, write_first - UI / 2 + BITS * UI)
    idle_window = (write_first - UI / 2 - 10 * UI, write_first - UI / 2 - 2 * UI)
    read_window = (READ_START, READ_START + BITS * UI)
    scale = (read_window[1] - read_window[0]) / (idle_window[1] - idle_window[0])
    wt, rt = write_waves["time"], read_waves["time"]
    energy = {}
    energy["tx"] = windowed(wt, write_waves["i(vvdd_tx)"], vdd, write_window) + scale * windowed(wt, write_waves["i(vvdd_tx)"], vdd, idle_window)
    energy["drv_write"] = windowed(wt, write_waves["i(vvdd_drv)"], vdd, write_window)
    energy["dram"] = windowed(wt, write_waves["i(vdram)"], vdd, write_window)
    energy["odt_read"] = windowed(rt, read_waves["i(vvdd_drv)"], vdd, read_window)

    # the receiver and clock path over the read burst, and at the same power over the write burst
    ratio = BITS * UI / (read_window[1] - read_window[0])
    for name in ("rx", "rck", "clk", "det", "rckterm"):
        energy[name] = windowed(rt, read_waves[f"i(vvdd_{name})"], vdd, read_window) * (1 + ratio)
    return energy


def tap_figures(waves, vdd):
    """Duty of ck_in and the taps at their mid-level crossings and as an averaging detector sees them, and the
    stage delay, over the burst, in ps."""
    t = waves["time"]
    window = (READ_START, READ_START + BITS * UI)
    result = {}
    for name in ["ck_in", *TAPS]:
        v = waves[f"v({name})"]
        result[f"{name}_duty_ps"] = measure.high_time_error(t, v, vdd / 2, *window, CLOCK_PERIOD) * 1e12
        result[f"{name}_mean_duty_ps"] = measure.mean_level_error(t, v, vdd, *window, CLOCK_PERIOD) * 1e12

    # CKD0 to CKD315 spans three inverting stages
    result["stage_delay_ps"] = measure.stage_delay(t, waves["v(ckd0)"], waves["v(ckd315)"], vdd / 2, *window, 3) * 1e12
    return result


def plant_prediction(plant_data, codes):
    """The plant's CKD225 and CKD0 duty and stage delay at the lane's codes, in ps."""
    dll = plant_data["dll"]
    ckd225, ckd0 = dll["ckd225_duty_ps"], dll["ckd0_duty_ps"]
    return {"ckd225_duty_ps": ckd225["at_mid"] + ckd225["per_code"] * (codes["rck_duty"] - 32),
            "ckd0_duty_ps": ckd0["at_mid"] + ckd0["per_code"] * (codes["balance"] - 16)
                            + dll["ckd0_per_rck_code"] * (codes["rck_duty"] - 32),
            "stage_delay_ps": dll["stage_delay_ps"][codes["dll_code"]]}


def model_comparison(model, read):
    """The model's eye height at the lane's sampling instants against the lane's, and the difference of the instants."""
    if read["instants"] is None or read["height"] <= 0:
        return {}
    offsets_ps = (read["instants"] - read_launches()) * 1e12
    model_height = float(model["height_at"](offsets_ps, read["h1"]))

    # both instants folded into the same UI of the model's eye
    difference = model["instant_ps"] - model["fold_ps"](float(np.mean(offsets_ps)))
    difference = (difference + UI * 1e12 / 2) % (UI * 1e12) - UI * 1e12 / 2
    return {"model_eye_error_pct": 100 * abs(model_height - read["height"]) / read["height"],
            "model_eye_height_mv": model_height * 1e3, "model_instant_minus_lane_ps": difference}


def analyse(waves, vdd):
    """Figures of one lane run."""
    write_waves = measure.read_columns(waves["write"], ["time", *WRITE_PROBES])
    read_waves = measure.read_columns(waves["read"], ["time", *READ_PROBES])
    write = write_figures(write_waves, vdd)
    read = read_figures(read_waves, vdd)
    results = {"bit_errors": write["errors"] + read["errors"], "write_errors": write["errors"], "read_errors": read["errors"],
               "write_bits_checked": write["checked"], "read_bits_checked": read["checked"],
               "write_eye_height_mv": write["height"] * 1e3, "write_eye_width_ui": write["width"],
               "write_window_at_threshold_ui": write["window"],
               "read_eye_height_mv": read["height"] * 1e3, "read_eye_width_ui": read["width"],
               "read_eye_centre_offset_ps": read["centre"] * 1e12,
               "read_vref_mv": read["vref"] * 1e3, "read_h1_mv": read["h1"] * 1e3}
    energy = energy_figures(write_waves, read_waves, write["first"], vdd)
    results["energy_pj_per_bit"] = sum(energy.values()) / (2 * BITS) * 1e12
    for name, joules in energy.items():
        results[f"energy_{name}_pj_per_bit"] = joules / (2 * BITS) * 1e12

    # the other pins' tap buffers, left out of this pin's energy
    byte = windowed(read_waves["time"], read_waves["i(vvdd_byte)"], vdd, (READ_START, READ_START + BITS * UI))
    results["byte_load_pj_per_bit"] = byte / BITS * 1e12

    # clock taps over the read burst
    # A line that has lost its edges is a design failure that the bit errors already show, so its figures are left out.
    try:
        results.update({f"lane_{name}": value for name, value in tap_figures(read_waves, vdd).items()})
    except ValueError as error:
        print(f"lane: the clock taps cannot be measured: {error}", flush=True)
    return results, write_waves, read_waves, write, read


def arguments():
    parser = argparse.ArgumentParser(description="Write and read bursts through the transistor lane")
    parser.add_argument("--model", action="store_true", help="run the model bench alone")
    parser.add_argument("--first-cut-codes", action="store_true", help="skip training and run the first cut's typical codes")
    parser.add_argument("--plots", action="store_true", help="write eye plots into doc/")
    parser.add_argument("--dir", help="run folder for a run by hand (default build/runs/lane/CORNER)")
    parser.add_argument("--reference-step", action="store_true",
                        help="run both bursts with gear integration and a 10 ps cap, the check of the read run's step control")
    return parser.parse_args()


def trained_codes(settings):
    """Block simulations and model at the corner, and the codes that the RTL sequencer finds on the model's plant."""
    from benches import model_bench

    print("lane: block simulations, model and training at the corner", flush=True)
    model = model_bench.run(settings)
    if not model["trained"]:
        raise ValueError("training on the model's plant did not run, so the lane has no trained codes")
    print(f"lane: trained on the plant {model['plant_path']}", flush=True)
    return dict(model["codes"]), model


def main():
    options = arguments()
    if options.model:
        from benches import model_bench
        return model_bench.main()

    began = time.process_time()
    try:
        settings = corner_settings(options.dir)
        corner, folder, header, cells, vdd = settings
        print(f"lane: corner {corner}, folder {folder}", flush=True)
        model = None
        if options.first_cut_codes:
            codes = first_cut_codes()
        else:
            codes, model = trained_codes(settings)
        status = {key: int(value) for key, value in codes.items() if key not in CODE_WIDTHS and isinstance(value, (int, np.integer))}
        codes = check_codes(dict({"leg_en": 31, "odt_leg_en": 31}, **codes))
    except (RuntimeError, ValueError, KeyError, OSError) as error:
        print(f"lane: broken input: {error}", file=sys.stderr)
        return 2
    print("lane: codes " + " ".join(f"{name}={value}" for name, value in codes.items()), flush=True)
    if status:
        print("lane: training status " + json.dumps(status), flush=True)

    # both bursts
    channel_file = (folder / "channel.spice").resolve()
    rlgc.write_netlist(channel_file)
    print("lane: simulating the write and the read burst", flush=True)
    try:
        control = REFERENCE_CONTROL if options.reference_step else None
        waves, seconds = simulate(folder, {"write": write_deck(vdd, header, cells, codes, channel_file, control),
                                           "read": read_deck(vdd, header, cells, codes, channel_file, control)})
        results, write_waves, read_waves, write, read = analyse(waves, vdd)
    except (RuntimeError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 2

    # figures, codes and CPU time
    if model is not None:
        results.update(model_comparison(model, read))
        predicted = plant_prediction(json.loads(Path(model["plant_path"]).read_text()), codes)
        results.update({f"plant_{name}": value for name, value in predicted.items()})
    results.update({f"code_{name}": value for name, value in codes.items()})
    results.update({f"training_{name}": value for name, value in status.items()})
    results["write_run_cpu_s"] = seconds["write"]
    results["read_run_cpu_s"] = seconds["read"]
    results["bench_cpu_s"] = round(time.process_time() - began + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
                                   + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime, 1)
    print(measure.figures(results))
    if options.plots:
        plots.eyes(write_waves, read_waves, write, read, vdd, ROOT / "doc", corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
