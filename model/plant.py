"""Plant file of one corner"""

import json
import math
from pathlib import Path

import numpy as np

from model import stated

PERIOD = 1e-9
UI = 500e-12
PHASES = 8
TRIMS = 16


def ladder_codes(ladder, vdd, vref, h1_code):
    """Vref code for the ladder, with sel_hi = vref_code + h1_code and sel_lo = vref_code - h1_code."""
    if ladder["hi_base"] != ladder["lo_base"] or ladder["hi_step"] != ladder["lo_step"]:
        raise ValueError("the ladder's hi and lo taps follow different laws, so a Vref code cannot centre both")
    code = int(round((vref / vdd - ladder["hi_base"]) / ladder["hi_step"]))
    if not (0 <= code - h1_code and code + h1_code <= 127):
        raise ValueError(f"Vref code {code} with h1 code {h1_code} leaves the ladder's range")
    return code


def thresholds(ladder, vdd, vref_code, h1_code):
    """Vref and h1 in volts that the ladder gives for the codes."""
    high = vdd * (ladder["hi_base"] + ladder["hi_step"] * (vref_code + h1_code))
    low = vdd * (ladder["lo_base"] + ladder["lo_step"] * (vref_code - h1_code))
    return (high + low) / 2, (high - low) / 2


def sel_ref_code(ladder, vdd, pullup_ohm):
    """Ladder tap for the read-clock reference, midway between the clock pin's levels with one 240 ohm leg."""
    low = vdd * 48.0 / (48.0 + pullup_ohm)
    return int(round(((vdd + low) / 2 / vdd - ladder["ref_base"]) / ladder["ref_step"]))


def two_codes(runs, what):
    """The two codes at which a quantity was run, low first."""
    codes = sorted(int(code) for code in runs)
    if len(codes) != 2 or codes[0] == codes[1]:
        raise ValueError(f"the characterisation needs {what} at exactly two codes, not {codes}")
    return codes


def receiver_edges(rck, code):
    """ck_in edge delays at a receiver duty code, linear between the two measured codes."""
    low, high = two_codes(rck, "the receiver")
    share = (code - low) / (high - low)
    first, last = rck[str(low)], rck[str(high)]
    return {key: first[key] + share * (last[key] - first[key]) for key in ("rise_s", "fall_s")}


def tap_times(edges, chain):
    """Rising edge of every phase from the DRAM's rising launch edge, kept within one period after phase 0."""
    times = []
    for phase in range(PHASES):
        start = edges["rise_s"] if chain["polarity"][phase] == "rise" else PERIOD / 2 + edges["fall_s"]
        times.append(start + chain["offset_s"][phase])
    return [times[0]] + [times[0] + (time - times[0]) % PERIOD for time in times[1:]]


def duty_error(times, rising_phase):
    """High time minus half a period of the tap whose rising edge is the given phase."""
    return (times[(rising_phase + PHASES // 2) % PHASES] - times[rising_phase]) % PERIOD - PERIOD / 2


def tap_duties(characterisation, code):
    """CKD225's and CKD0's duty error at a receiver code, balance 16.

    The line's own share comes from the open-loop run nearest the lock, whose input has no duty error and whose bias
    has settled.
    """
    if "line_duty" not in characterisation:
        raise ValueError("the characterisation holds no line duty")
    edges = receiver_edges(characterisation["rck"], code)
    line = characterisation["line_duty"]

    # CKD225 follows ck_in and CKD0 is its inverse
    ck_in = (PERIOD / 2 + edges["fall_s"] - edges["rise_s"]) % PERIOD - PERIOD / 2
    return (ck_in + line["ckd225_duty_s"] - line["ck_in_duty_s"], -ck_in + line["ckd0_duty_s"] + line["ck_in_duty_s"])


def clock_path(characterisation):
    """Duty laws, the duty codes that null them, and the insertion table at those codes."""
    rck, chain, trim = characterisation["rck"], characterisation["chain"], characterisation["trim"]

    # CKD225 against the receiver's duty code
    low, high = two_codes(rck, "the receiver")
    duties = {code: tap_duties(characterisation, code) for code in (low, high)}
    at = {code: duties[code][0] for code in (low, high)}
    ckd225_per_code = (at[high] - at[low]) / (high - low)
    ckd225_at_mid = at[low] + ckd225_per_code * (32 - low)
    if ckd225_per_code == 0:
        raise ValueError("the receiver's duty code does not move CKD225")
    duty_code = int(np.clip(round(32 - ckd225_at_mid / ckd225_per_code), 0, 63))
    times = tap_times(receiver_edges(rck, duty_code), chain)

    # CKD0 against the balance code, the receiver at its code
    balance = characterisation.get("balance")
    if not balance:
        raise ValueError("the characterisation holds no balance runs")
    low, high = two_codes(balance, "the balance trim")
    ckd0_per_code = (balance[str(high)]["ckd0_duty_s"] - balance[str(low)]["ckd0_duty_s"]) / (high - low)
    if ckd0_per_code == 0:
        raise ValueError("the balance code does not move CKD0")
    balance_code = int(np.clip(round(16 - tap_duties(characterisation, duty_code)[1] / ckd0_per_code), 0, 31))

    # CKD0 also follows the receiver code, which the balance loop sees at whatever code the receiver loop left,
    # its safe code 32 after a failed search included
    low, high = two_codes(rck, "the receiver")
    ckd0_at = {code: duties[code][1] for code in (low, high)}
    ckd0_per_rck_code = (ckd0_at[high] - ckd0_at[low]) / (high - low)
    ckd0_at_mid = ckd0_at[low] + ckd0_per_rck_code * (32 - low)

    # insertion from the taps, the phase select's own skew and the trim
    phase_delay, trim_delay = trim["phase_s"], trim["trim_s"]
    insertion = [[times[phase] + chain["ck_offset_s"] + phase_delay[phase] - phase_delay[0] + trim_delay[code] - trim_delay[0]
                  for code in range(TRIMS)] for phase in range(PHASES)]
    return {"ckd225_duty_s": (ckd225_at_mid, ckd225_per_code), "ckd0_duty_s": (ckd0_at_mid, ckd0_per_code),
            "ckd0_per_rck_code_s": ckd0_per_rck_code, "duty_code": duty_code, "balance_code": balance_code, "insertion_s": insertion,
            "trim_step_max_s": float(np.max(np.diff(trim_delay)))}


def build(characterisation, clock, read):
    """Plant dict from the characterisation, the clock path and the read eye's codes and windows."""
    vdd = characterisation["vdd"]
    detector_ps = stated.DETECTOR_OFFSET_V * PERIOD / (8 * vdd) * 1e12
    duty_ps = stated.DETECTOR_OFFSET_V * PERIOD / (2 * vdd) * 1e12
    plant = {
        "corner": characterisation["corner"], "vdd": vdd,
        "zq": {"pullup_ohm": list(characterisation["zq"]["pullup_ohm"]),
               "pulldown_ohm": list(characterisation["zq"]["pulldown_ohm"]),
               "reference_ohm": 240.0, "offset_mv": stated.DETECTOR_OFFSET_V * 1e3},
        "dll": {"stage_delay_ps": [delay * 1e12 for delay in characterisation["stage_delay_s"]],
                "detector_offset_ps": detector_ps,
                "ckd225_duty_ps": {"at_mid": clock["ckd225_duty_s"][0] * 1e12, "per_code": clock["ckd225_duty_s"][1] * 1e12},
                "ckd0_duty_ps": {"at_mid": clock["ckd0_duty_s"][0] * 1e12, "per_code": clock["ckd0_duty_s"][1] * 1e12},
                "ckd0_per_rck_code": clock["ckd0_per_rck_code_s"] * 1e12,
                "duty_offset_ps": duty_ps},
        "read": {"insertion_ps": [[delay * 1e12 for delay in row] for row in clock["insertion_s"]],
                 "eye_open_ps": [[start * 1e12, end * 1e12] for start, end in read["windows_s"]],
                 "vref_code": int(read["vref_code"]), "h1_code": int(read["h1_code"]),
                 "sel_ref_code": int(read["sel_ref_code"])},
    }
    check(plant)
    return plant


def check(plant):
    """Raise ValueError unless the plant follows the schema, with finite numbers and sane ranges."""
    try:
        zq, dll, read = plant["zq"], plant["dll"], plant["read"]
        numbers = [float(plant["vdd"]), float(zq["reference_ohm"]), float(zq["offset_mv"]),
                   float(dll["detector_offset_ps"]), float(dll["duty_offset_ps"]), float(dll["ckd0_per_rck_code"])]
        for law in ("ckd225_duty_ps", "ckd0_duty_ps"):
            numbers += [float(dll[law]["at_mid"]), float(dll[law]["per_code"])]
        tables = {"zq.pullup_ohm": (zq["pullup_ohm"], 64), "zq.pulldown_ohm": (zq["pulldown_ohm"], 64),
                  "dll.stage_delay_ps": (dll["stage_delay_ps"], 512), "read.insertion_ps": (read["insertion_ps"], PHASES)}
        for name, (values, length) in tables.items():
            if len(values) != length:
                raise ValueError(f"{name} has {len(values)} entries, not {length}")
        for row in read["insertion_ps"]:
            if len(row) != TRIMS:
                raise ValueError("every read.insertion_ps row needs 16 trim codes")
            numbers += [float(value) for value in row]
        for values in (zq["pullup_ohm"], zq["pulldown_ohm"], dll["stage_delay_ps"]):
            numbers += [float(value) for value in values]
        for interval in read["eye_open_ps"]:
            start, end = (float(value) for value in interval)
            if not end >= start:
                raise ValueError(f"eye interval {start} to {end} ps runs backwards")
            numbers += [start, end]
        for key in ("vref_code", "h1_code", "sel_ref_code"):
            value = read[key]
            if isinstance(value, bool) or int(value) != value or not 0 <= value <= 127:
                raise ValueError(f"read.{key} = {value!r} is not a code from 0 to 127")
        plant["corner"].lower()
    except (KeyError, TypeError, AttributeError) as error:
        raise ValueError(f"plant file is missing or garbles {error}") from error
    if not all(math.isfinite(value) for value in numbers):
        raise ValueError("plant file holds a non-finite number")
    if min(zq["pullup_ohm"] + zq["pulldown_ohm"] + dll["stage_delay_ps"]) <= 0:
        raise ValueError("plant file holds a resistance or delay that is not positive")
    return plant


def write(plant, path):
    check(plant)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(plant, indent=1) + "\n")
    return path


def read(path):
    try:
        plant = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read plant file {path}: {error}") from error
    return check(plant)
