#!/usr/bin/env python3
"""Model bench"""

import json
import math
import resource
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise, measure, stimulus  # noqa: E402
from model import eye, plant, stated  # noqa: E402

BITS = 127
READ_SEED = 0x35
WRITE_SEED = 0x7F
OPEN_ABOVE = 0.05
PERIOD = 1e-9


def ladder_law():
    return tomllib.loads((ROOT / "benches/codes.toml").read_text())["ladder"]


def read_eye(characterisation, ladder):
    """Deterministic read eye, h1 and Vref codes, and the open windows."""
    vdd = characterisation["vdd"]
    responses = eye.EdgeResponses.from_dict(characterisation["read_edges"])
    read = eye.ReadEye(responses, stimulus.prbs7(BITS, seed=READ_SEED))
    step = vdd * ladder["hi_step"]
    h1_code, centre = eye.pick_h1(read, step, OPEN_ABOVE)
    h1 = h1_code * step
    vref_code = plant.ladder_codes(ladder, vdd, read.level_at(centre, h1), h1_code)
    window = read.main_window(h1, OPEN_ABOVE)
    pullup = characterisation["zq"]["pullup_ohm"][characterisation["zq_codes"]["pu_code"]]
    return {"eye": read, "responses": responses, "h1_code": h1_code, "vref_code": vref_code, "centre_s": centre,
            "windows_s": [window] if window else [], "window_s": window,
            "sel_ref_code": plant.sel_ref_code(ladder, vdd, pullup)}


def write_eye(characterisation):
    """Write eye at the DRAM die, no DFE: best height and the width open above zero."""
    responses = eye.EdgeResponses.from_dict(characterisation["write_edges"])
    write = eye.ReadEye(responses, stimulus.prbs7(BITS, seed=WRITE_SEED))
    heights = write.heights(0.0)
    window = write.main_window(0.0, 0.0)
    return float(heights.max()), (window[1] - window[0]) / eye.UI if window else 0.0


def statistical(read, characterisation, ladder, clock, centre):
    """Bathtub with the stated offset, noise and jitter; the timing margin at the target ratio in UI."""
    vdd = characterisation["vdd"]
    vref, h1 = plant.thresholds(ladder, vdd, read["vref_code"], read["h1_code"])
    sigma = math.hypot(characterisation["noise_v"], stated.SLICER_NOISE_V)
    phase_error = stated.DLL_PHASE_LIMIT_DEG / 360 * PERIOD + clock["trim_step_max_s"] / 2
    instants = read["eye"].scan
    raw = eye.voltage_ber(read["responses"], instants, vref, h1, sigma, stated.SLICER_OFFSET_V)
    ber = eye.jittered(instants, raw, stated.DETERMINISTIC_JITTER_S, stated.RANDOM_JITTER_S, phase_error)
    width, interval = eye.opening(instants, ber, stated.TARGET_BER, centre)
    return {"instants_s": instants, "raw": raw, "ber": ber, "margin_ui": width / eye.UI, "interval_s": interval,
            "sigma_v": sigma, "phase_error_s": phase_error, "vref_v": vref, "h1_v": h1}


def trained_codes(plant_path, folder):
    """Codes from the RTL sequencer closed around the plant, or None with the reason."""
    try:
        sys.path.insert(0, str(ROOT / "tb"))
        import train
    except ImportError as error:
        return None, f"tb/train.py cannot be imported ({error})"
    try:
        return train.train(plant_path, folder / "train"), None
    except Exception as error:  # noqa: BLE001 the training's own failure is reported, not raised
        return None, f"training on the plant failed ({error})"


def model_codes(characterisation, read, clock, centre):
    """Codes that the model itself expects: ZQ nearest 240 ohm, lock nearest T/8, the setting nearest the centre."""
    insertion = np.array(clock["insertion_s"])
    error = (insertion - centre + eye.UI / 2) % eye.UI - eye.UI / 2
    phase, trim = np.unravel_index(np.argmin(np.abs(error)), error.shape)
    return {"pd_code": characterisation["zq_codes"]["pd_code"], "pu_code": characterisation["zq_codes"]["pu_code"],
            "rck_duty": clock["duty_code"], "balance": clock["balance_code"], "dll_code": characterisation["lock_code"],
            "phase": int(phase), "trim": int(trim), "sel_hi": read["vref_code"] + read["h1_code"],
            "sel_lo": read["vref_code"] - read["h1_code"], "sel_ref": read["sel_ref_code"]}


def bathtub_plot(result, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    statistics = result["statistics"]
    centre = result["sampling_instant_s"]
    axis = (statistics["instants_s"] - centre) / eye.UI
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=90)
    axes.semilogy(axis, np.clip(statistics["raw"], 1e-30, 1), label="offset and noise")
    axes.semilogy(axis, np.clip(statistics["ber"], 1e-30, 1), label="with jitter and phase error")
    axes.axhline(stated.TARGET_BER, color="grey", linestyle=":")
    axes.set_xlim(-0.75, 0.75)
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling instant from the trained instant (UI)")
    axes.set_ylabel("bit error ratio")
    axes.set_title(f"read bathtub, model, {corner} corner", fontsize=10)
    axes.grid(True, alpha=0.4)
    axes.legend(fontsize=8)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def run(settings, train=True):
    """Characterise the blocks at the settings' corner, build the plant and the model's figures.

    settings is the lane's (corner, folder, header, cells, vdd) tuple or a dict with those keys.
    Returns a dict:
      figures        name -> number, as main() prints them (read_eye_height_mv, timing_margin_ui, ...)
      plant, plant_path   the plant file, folder/model/plant_CORNER.json
      codes          pd_code pu_code rck_duty balance dll_code phase trim sel_hi sel_lo sel_ref (and the status bits when
                     trained); from tb/train.py's train() on the plant when it runs, else the model's own expectation
      trained        True when the codes came from the RTL training
      instant_ps, sampling_instant_ps   the model's sampling instant, insertion_ps[phase][trim] folded by whole UI
                     into the model's eye, in ps from the DRAM's launch edge of the sampled bit
      height_at      function(instants_ps, h1=None) -> deterministic eye height in volts, the lane's definition
                     (127-bit PRBS7 from seed 0x35, h1 applied, no offset, noise or jitter); instants_ps is one
                     instant or one offset a bit (127 values, each from its own bit's launch edge, as the lane's
                     CK and CKB edges give them); h1 in volts, default the model's own
      eye_height_mv  function(instant_ps) -> the same at one instant with the model's h1, in mV
      fold_ps        function(instant_ps) -> an instant moved by whole UI into the model's eye
    Raises RuntimeError or ValueError for a broken simulation or input.
    """
    settings = characterise.normalise(settings)
    characterisation = characterise.characterise(settings)
    return evaluate(characterisation, settings["folder"] / "model", train)


def evaluate(characterisation, folder, train=True):
    """The model's figures, plant and codes from one corner's characterisation; see run()."""
    corner, vdd = characterisation["corner"], characterisation["vdd"]
    ladder = ladder_law()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # read eye, clock path and plant
    read = read_eye(characterisation, ladder)
    clock = plant.clock_path(characterisation)
    data = plant.build(characterisation, clock, read)
    plant_path = plant.write(data, folder / f"plant_{corner}.json")
    print(f"model: plant written to {plant_path}", flush=True)

    # sampling instant from the RTL training, else the window's centre
    codes, reason = trained_codes(plant_path, folder) if train else (None, "training not asked for")
    if codes is not None:
        instant = data["read"]["insertion_ps"][codes["phase"]][codes["trim"]] * 1e-12
        print(f"model: training on the plant gave phase {codes['phase']} trim {codes['trim']}", flush=True)
    else:
        instant = read["centre_s"]
        codes = model_codes(characterisation, read, clock, read["centre_s"])
        print(f"model: {reason}; the eye is taken at the centre of the model's own window", flush=True)
    folded = float(read["eye"].fold(instant))
    statistics = statistical(read, characterisation, ladder, clock, folded)
    write_height, write_width = write_eye(characterisation)

    height = read["eye"].height_at(folded, read["h1_code"] * vdd * ladder["hi_step"])
    window = read["window_s"]
    figures = {
        "read_eye_height_mv": height * 1e3,
        "timing_margin_ui": statistics["margin_ui"],
        "read_eye_width_ui": (window[1] - window[0]) / eye.UI if window else 0.0,
        "sampling_instant_ps": folded * 1e12,
        "window_centre_ps": read["centre_s"] * 1e12,
        "sampling_offset_ps": (folded - read["centre_s"]) * 1e12,
        "trained": int(codes is not None and reason is None),
        "vref_code": read["vref_code"], "h1_code": read["h1_code"], "sel_ref_code": read["sel_ref_code"],
        "h1_mv": statistics["h1_v"] * 1e3, "vref_mv": statistics["vref_v"] * 1e3,
        "noise_uv": statistics["sigma_v"] * 1e6, "phase_error_ps": statistics["phase_error_s"] * 1e12,
        "write_eye_height_mv": write_height * 1e3, "write_eye_width_ui": write_width,
        "characterise_cpu_s": characterisation["cpu_s"],
    }
    for name in ("pd_code", "pu_code", "rck_duty", "balance", "dll_code", "phase", "trim", "sel_hi", "sel_lo", "sel_ref"):
        figures[f"code_{name}"] = int(codes[name])
    for name in ("zq_fail", "lock_fail", "duty_fail", "train_fail"):
        if name in codes:
            figures[f"training_{name}"] = int(codes[name])
    h1_volts = read["h1_code"] * vdd * ladder["hi_step"]

    def height_at(instants_ps, h1=None):
        """Eye height in volts at one instant or at one offset a bit (ps from each bit's launch), h1 in volts."""
        instants = np.asarray(instants_ps, dtype=float) * 1e-12
        tap = h1_volts if h1 is None else h1
        if instants.ndim == 0:
            return read["eye"].height_at(float(instants), tap)
        return read["eye"].height_each(instants, tap)

    result = {"figures": figures, "plant_path": plant_path, "plant": plant_path, "codes": codes, "trained": reason is None,
              "height_at": height_at, "instant_ps": folded * 1e12,
              "sampling_instant_ps": folded * 1e12, "sampling_instant_s": folded, "statistics": statistics,
              "eye_height_mv": lambda instant_ps: read["eye"].height_at(instant_ps * 1e-12, read["h1_code"] * vdd * ladder["hi_step"]) * 1e3,
              "fold_ps": lambda instant_ps: float(read["eye"].fold(instant_ps * 1e-12)) * 1e12}
    (folder / "figures.json").write_text(json.dumps({"figures": figures, "codes": {k: int(v) for k, v in codes.items() if isinstance(v, (int, np.integer))}}, indent=1))
    bathtub_plot(result, folder / f"bathtub_{corner}.png", corner)
    return result


def settings(folder=None):
    """Settings of the corner in the environment, optionally in another folder."""
    result = characterise.settings_from_environment()
    if folder is not None:
        result["folder"] = Path(folder).resolve()
    return result


def main(chosen=None):
    """Print the model's figures for signoff; exit 2 only for a broken simulation or input."""
    if chosen is None:
        chosen = settings(sys.argv[sys.argv.index("--dir") + 1] if "--dir" in sys.argv[1:-1] else None)
    try:
        result = run(chosen)
    except characterise.DesignFailure as failure:
        print(f"model: the clock path fails at this corner: {failure}", flush=True)
        print(measure.figures({"read_eye_height_mv": 0.0, "timing_margin_ui": 0.0, "clock_path_failed": 1}))
        return 0
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    print(measure.figures(result["figures"]))
    if "--plots" in sys.argv:
        corner = characterise.normalise(chosen)["corner"]
        target = ROOT / "doc" / f"bathtub_{corner}.png"
        shutil.copyfile(Path(result["plant_path"]).parent / f"bathtub_{corner}.png", target)
        print(f"model: bathtub drawn in {target}", flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
