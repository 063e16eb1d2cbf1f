# Synthetic plant files for the logic bench

import json

PHASE_STEP_PS = 125.0

CORNERS = {
    "typical": {"vdd": 1.80, "leg_scale": 1.00, "lock_code": 256, "insertion_ps": 400.0,
                "trim_steps": 1.3, "eye_width_ps": 360.0, "ckd225_ps": -3.0, "ckd0_ps": 2.0},
    "slow": {"vdd": 1.71, "leg_scale": 1.25, "lock_code": 360, "insertion_ps": 640.0,
             "trim_steps": 2.2, "eye_width_ps": 250.0, "ckd225_ps": -14.0, "ckd0_ps": 9.0},
    "fast": {"vdd": 1.89, "leg_scale": 0.78, "lock_code": 170, "insertion_ps": 260.0,
             "trim_steps": 1.25, "eye_width_ps": 380.0, "ckd225_ps": 10.0, "ckd0_ps": -8.0},
}


def leg_table(scale, fixed_ohm, base_siemens, step_siemens):
    return [scale * (fixed_ohm + 1.0 / (base_siemens + code * step_siemens)) for code in range(64)]


def build(corner="typical", **changes):
    """Plant dictionary of one synthetic corner; keyword arguments replace its settings."""
    settings = dict(CORNERS[corner])
    settings.update({key: value for key, value in changes.items() if key in settings})
    extra = {key: value for key, value in changes.items() if key not in settings}

    scale = settings["leg_scale"]
    lock_code = settings["lock_code"]
    base_current = 200.0
    stage_delay = [PHASE_STEP_PS * (base_current + lock_code) / (base_current + code) for code in range(512)]

    trim_step = settings["trim_steps"] * PHASE_STEP_PS / 15.0
    insertion = [[settings["insertion_ps"] + phase * PHASE_STEP_PS + trim * trim_step
                  for trim in range(16)] for phase in range(8)]

    channel_ps = 700.0 + extra.get("eye_shift_ps", 0.0)
    width = settings["eye_width_ps"]
    centre = channel_ps + 250.0
    eye = [[centre - width / 2, centre + width / 2]]

    plant = {
        "corner": f"synthetic_{corner}",
        "vdd": settings["vdd"],
        "zq": {
            "pullup_ohm": leg_table(scale, 80.0, 0.0025, 0.000125),
            "pulldown_ohm": leg_table(scale * 0.97, 75.0, 0.0024, 0.00013),
            "reference_ohm": 240.0,
            "offset_mv": extra.get("zq_offset_mv", 6.0),
        },
        "dll": {
            "stage_delay_ps": stage_delay,
            "detector_offset_ps": extra.get("detector_offset_ps", 1.5),
            "ckd225_duty_ps": {"at_mid": settings["ckd225_ps"], "per_code": 1.1},
            "ckd0_duty_ps": {"at_mid": settings["ckd0_ps"], "per_code": extra.get("ckd0_per_code", 1.6)},
            "duty_offset_ps": extra.get("duty_offset_ps", 0.4),
        },
        "read": {
            "insertion_ps": insertion,
            "eye_open_ps": eye,
            "vref_code": 72,
            "h1_code": 10,
            "sel_ref_code": 24,
        },
    }
    if "ckd0_per_rck_code" in extra:
        plant["dll"]["ckd0_per_rck_code"] = extra["ckd0_per_rck_code"]
    return plant


def write(path, plant):
    with open(path, "w") as handle:
        json.dump(plant, handle)
    return path
