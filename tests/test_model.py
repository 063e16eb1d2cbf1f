"""Model tests"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import characterise, stimulus  # noqa: E402
from model import defaults, eye, plant  # noqa: E402

UI = 500e-12
HIGH = 1.8
SWING = 0.8
TAU = 150e-12
LADDER = {"hi_base": 0.47265625, "hi_step": 0.00390625, "lo_base": 0.47265625, "lo_step": 0.00390625,
          "ref_base": 0.33203125, "ref_step": 0.00390625}


def single_pole(tau=TAU, swing=SWING, bits=14, overshoot=0.0):
    """Edge responses of a first-order channel, optionally with a decaying overshoot."""
    t = np.arange(int(bits * UI / 1e-12)) * 1e-12
    rise = swing * (1 - np.exp(-t / tau)) + overshoot * swing * np.sin(np.pi * t / UI) * (t < UI)
    return eye.EdgeResponses(-rise, rise, HIGH, HIGH - swing)


def hand_cursors(instant, tau=TAU, swing=SWING):
    """Main cursor and post-cursors of the single-pole pulse, by hand."""
    ratio = math.exp(-UI / tau)
    main = swing * (1 - math.exp(-instant / tau))
    first = swing * math.exp(-instant / tau) * (1 - ratio)
    return main, [first * ratio ** k for k in range(12)]


def test_single_pole_eye_matches_hand_figure():
    print("single-pole eye against the peak-distortion figure", flush=True)
    responses = single_pole()
    read = eye.ReadEye(responses, stimulus.prbs7(127, seed=0x35))
    instant = 400e-12
    main, post = hand_cursors(instant)
    h1 = post[0] / 2
    expected = main - sum(post[1:7])
    assert read.height_at(instant, h1) == pytest.approx(expected, abs=0.5e-3)

    # without the tap the first post-cursor closes the eye by its whole size
    assert read.height_at(instant, 0.0) == pytest.approx(expected - post[0], abs=0.5e-3)


def test_instant_folds_by_whole_ui():
    read = eye.ReadEye(single_pole(), stimulus.prbs7(127, seed=0x35))
    h1 = hand_cursors(400e-12)[1][0] / 2
    assert read.height_at(400e-12 + 3 * UI, h1) == pytest.approx(read.height_at(400e-12, h1), abs=1e-9)
    assert read.height_at(400e-12 - 2 * UI, h1) == pytest.approx(read.height_at(400e-12, h1), abs=1e-9)


def test_h1_is_half_the_first_post_cursor_and_positive():
    print("h1 from the first post-cursor", flush=True)
    responses = single_pole()
    read = eye.ReadEye(responses, stimulus.prbs7(127, seed=0x35))
    step = HIGH * LADDER["hi_step"]
    code, instant = eye.pick_h1(read, step)
    first = read.first_post_cursor(instant)
    assert first > 0
    assert code == round(first / 2 / step)
    assert read.height_at(instant, code * step) > read.height_at(instant, 0.0) > read.height_at(instant, -code * step)


def test_negative_post_cursor_turns_the_dfe_off():
    responses = single_pole(tau=40e-12, overshoot=0.3)
    read = eye.ReadEye(responses, stimulus.prbs7(127, seed=0x35))
    assert read.first_post_cursor(read.peak) < 0
    code, _ = eye.pick_h1(read, HIGH * LADDER["hi_step"])
    assert code == 0


def test_isi_distribution_of_two_cursors():
    values, pmf = eye.isi_pmf([0.2, -0.1], bin_width=1e-3)
    assert pmf.sum() == pytest.approx(1.0)
    support = sorted(round(value, 6) for value, weight in zip(values, pmf) if weight > 0)
    assert support == [-0.15, -0.05, 0.05, 0.15]
    assert np.all(pmf[pmf > 0] == pytest.approx(0.25))


def test_offset_takes_the_worse_side_in_both_directions():
    print("threshold offset, both sides", flush=True)
    responses = single_pole()
    mid = HIGH - SWING / 2
    instants = np.array([400e-12])
    plain = eye.voltage_ber(responses, instants, mid, 0.0, 10e-3, 0.0)[0]
    above = eye.voltage_ber(responses, instants, mid + 0.05, 0.0, 10e-3, 0.0)[0]
    below = eye.voltage_ber(responses, instants, mid - 0.05, 0.0, 10e-3, 0.0)[0]
    assert above == pytest.approx(below, rel=1e-6)
    assert above > plain
    assert eye.voltage_ber(responses, instants, mid, 0.0, 10e-3, 0.05)[0] == pytest.approx(above, rel=1e-6)


def box_ber(start, end):
    instants = np.arange(0, 1000e-12, 1e-12)
    return instants, np.where((instants >= start) & (instants <= end), 0.0, 0.5)


def test_dual_dirac_and_phase_error_shrink_the_opening_exactly():
    print("jitter against a box bathtub", flush=True)
    instants, ber = box_ber(300e-12, 700e-12)
    width, _ = eye.opening(instants, ber, 1e-12, 500e-12)
    assert width == pytest.approx(401e-12, abs=0.5e-12)
    width, _ = eye.opening(instants, eye.jittered(instants, ber, 20e-12, 0.0, 0.0), 1e-12, 500e-12)
    assert width == pytest.approx(381e-12, abs=1.5e-12)
    width, _ = eye.opening(instants, eye.jittered(instants, ber, 0.0, 0.0, 10e-12), 1e-12, 500e-12)
    assert width == pytest.approx(381e-12, abs=1.5e-12)


def test_random_jitter_costs_fourteen_sigma_at_1e_12():
    instants, ber = box_ber(300e-12, 700e-12)
    sigma = 2e-12
    width, _ = eye.opening(instants, eye.jittered(instants, ber, 0.0, sigma, 0.0), 1e-12, 500e-12)
    assert width == pytest.approx(401e-12 - 2 * 6.93 * sigma, abs=2e-12)


def test_opening_picks_the_run_holding_the_instant_in_either_order():
    instants = np.arange(0, 1000e-12, 1e-12)
    wide = (instants >= 100e-12) & (instants <= 400e-12)
    narrow = (instants >= 600e-12) & (instants <= 700e-12)
    for first, second in ((wide, narrow), (narrow, wide)):
        ber = np.where(first | second, 0.0, 0.5)
        assert eye.opening(instants, ber, 1e-12, 650e-12)[1] == pytest.approx((600e-12, 700e-12))
        assert eye.opening(instants, ber, 1e-12, 200e-12)[1] == pytest.approx((100e-12, 400e-12))
        assert eye.opening(instants, ber, 1e-12, 500e-12)[1] == pytest.approx((100e-12, 400e-12))
    reversed_ber = np.where(((instants >= 100e-12) & (instants <= 200e-12)) | ((instants >= 500e-12) & (instants <= 900e-12)), 0.0, 0.5)
    assert eye.opening(instants, reversed_ber, 1e-12, 400e-12)[1] == pytest.approx((500e-12, 900e-12))


def test_phase_error_takes_the_worse_shift_in_both_directions():
    instants = np.arange(0, 1000e-12, 1e-12)
    ramp = np.clip((instants - 500e-12) / 400e-12, 0, 0.5)
    shifted = eye.jittered(instants, ramp, 0.0, 0.0, 50e-12)
    assert np.all(shifted >= np.interp(instants + 50e-12, instants, ramp, right=0.5) - 1e-12)
    assert np.all(shifted >= np.interp(instants - 50e-12, instants, ramp, left=0.5) - 1e-12)
    mirrored = eye.jittered(instants, ramp[::-1], 0.0, 0.0, 50e-12)[::-1]
    assert mirrored[100:-100] == pytest.approx(shifted[100:-100])


def test_nearest_leg_code_in_both_orders():
    assert characterise.nearest_code([300, 250, 236, 200]) == 2
    assert characterise.nearest_code([200, 236, 250, 300]) == 1


def test_ladder_codes_round_trip():
    vdd = 1.8
    code = plant.ladder_codes(LADDER, vdd, 1.39, 9)
    vref, h1 = plant.thresholds(LADDER, vdd, code, 9)
    assert abs(vref - 1.39) <= vdd * LADDER["hi_step"] / 2
    assert h1 == pytest.approx(9 * vdd * LADDER["hi_step"])
    assert plant.sel_ref_code(LADDER, vdd, 240.0) == 64
    with pytest.raises(ValueError):
        plant.ladder_codes({**LADDER, "lo_base": 0.4}, vdd, 1.39, 9)
    with pytest.raises(ValueError):
        plant.ladder_codes(LADDER, vdd, 1.79, 40)


def test_dbi_dc_saving_on_random_bytes():
    assert defaults.zeros_per_byte(False) == pytest.approx(4.0)
    assert defaults.zeros_per_byte(True) == pytest.approx(837 / 256)
    assert defaults.dbi_saving() == pytest.approx(1 - 837 / 1024)


def synthetic_characterisation():
    """Clock-path and table inputs of a plant with round numbers."""
    period = 1e-9
    # CKD0 three stages after ck_in's falling edge, then 125 ps a phase
    chain = {"polarity": ["fall"] * 4 + ["rise"] * 4,
             "offset_s": [375e-12 + 125e-12 * (k % 4) for k in range(8)],
             "ck_offset_s": 300e-12}
    return {
        "corner": "typical", "vdd": 1.8,
        "zq": {"pullup_ohm": list(np.linspace(400, 150, 64)), "pulldown_ohm": list(np.linspace(380, 160, 64))},
        "zq_codes": {"pd_code": 30, "pu_code": 28},
        "stage_delay_s": list(np.linspace(170e-12, 80e-12, 512)), "lock_code": 200,
        "rck": {"16": {"rise_s": 400e-12, "fall_s": 390e-12}, "48": {"rise_s": 390e-12, "fall_s": 420e-12}},
        "chain": chain,
        "line_duty": {"code": 200, "ckd225_duty_s": 0.0, "ckd0_duty_s": 0.0, "ck_in_duty_s": 0.0},
        "balance": {"8": {"ckd0_duty_s": -8e-12}, "24": {"ckd0_duty_s": 8e-12}},
        "trim": {"phase_s": [0.0] * 8, "trim_s": [k * 15e-12 for k in range(16)]},
        "period": period,
    }


def synthetic_plant():
    characterisation = synthetic_characterisation()
    clock = plant.clock_path(characterisation)
    read = {"windows_s": [(450e-12, 850e-12)], "vref_code": 75, "h1_code": 9, "sel_ref_code": 64}
    return plant.build(characterisation, clock, read), clock


def test_clock_path_nulls_the_duty_and_orders_the_phases():
    print("clock path from a synthetic characterisation", flush=True)
    data, clock = synthetic_plant()
    law = data["dll"]["ckd225_duty_ps"]
    assert law["per_code"] == pytest.approx(1.25)
    assert law["at_mid"] == pytest.approx(10.0)
    assert clock["duty_code"] == 24
    insertion = np.array(data["read"]["insertion_ps"])

    # CKD0 is ck_in inverted, so it runs against the receiver code, and its law is taken at code 32
    assert data["dll"]["ckd0_per_rck_code"] == pytest.approx(-1.25)
    assert data["dll"]["ckd0_duty_ps"]["at_mid"] == pytest.approx(-10.0)
    assert data["dll"]["ckd0_duty_ps"]["per_code"] == pytest.approx(1.0)
    assert clock["balance_code"] == 16
    assert np.diff(insertion[:, 0]) == pytest.approx([125.0] * 7)
    assert insertion[0, 15] - insertion[0, 0] == pytest.approx(225.0)


def test_plant_round_trip(tmp_path):
    data, _ = synthetic_plant()
    path = plant.write(data, tmp_path / "plant.json")
    assert plant.read(path) == json.loads(json.dumps(data))


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "code", "interval", "garbled"])
def test_broken_plant_fails(tmp_path, damage):
    data, _ = synthetic_plant()
    path = tmp_path / "plant.json"
    if damage == "missing":
        del data["dll"]["ckd0_duty_ps"]
    elif damage == "short":
        data["dll"]["stage_delay_ps"] = data["dll"]["stage_delay_ps"][:511]
    elif damage == "nan":
        data["zq"]["pullup_ohm"][3] = float("nan")
    elif damage == "code":
        data["read"]["h1_code"] = 200
    elif damage == "interval":
        data["read"]["eye_open_ps"] = [[800.0, 400.0]]
    if damage == "garbled":
        path.write_text(json.dumps(data)[:-40])
    else:
        path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        plant.read(path)


@pytest.mark.parametrize("damage", ["length", "nan", "levels", "short", "grid"])
def test_broken_edge_responses_fail(damage):
    rise = SWING * (1 - np.exp(-np.arange(5000) * 1e-12 / TAU))
    fall, high, low, step = -rise, HIGH, HIGH - SWING, 1e-12
    if damage == "length":
        fall = fall[:-1]
    elif damage == "nan":
        rise = rise.copy()
        rise[100] = np.nan
    elif damage == "levels":
        high, low = low, high
    elif damage == "short":
        rise, fall = rise[:600], fall[:600]
    elif damage == "grid":
        step = 2e-12
    with pytest.raises(ValueError):
        eye.EdgeResponses(fall, rise, high, low, step)


def test_constant_pattern_fails():
    with pytest.raises(ValueError):
        eye.ReadEye(single_pole(), [1] * 127)


def test_printed_figures_must_all_be_there():
    assert characterise.echoed("r_pd0 = 240.5\nr_pu0 = 238\n", ["r_pd0", "r_pu0"]) == {"r_pd0": 240.5, "r_pu0": 238.0}
    with pytest.raises(RuntimeError):
        characterise.echoed("r_pd0 = 240.5\n", ["r_pd0", "r_pu0"])
    with pytest.raises(RuntimeError):
        characterise.echoed("r_pd0 = nan\n", ["r_pd0"])
    with pytest.raises(RuntimeError):
        characterise.echoed("r_pd0 = 24x\n", ["r_pd0"])


def test_instances_are_placed_by_port_name():
    netlist = characterise.Netlist(".subckt cell a b\n+ vdd vss w=1\nr1 a b 1\n.ends\n")
    assert netlist.place("one", "cell", {"vss": "0", "a": "in", "b": "out", "vdd": "supply"}) == "xone in out supply 0 cell"
    with pytest.raises(ValueError):
        netlist.place("one", "cell", {"a": "in", "b": "out", "vdd": "supply"})
    with pytest.raises(ValueError):
        netlist.place("one", "nocell", {})


def test_missing_settings_fail(tmp_path):
    with pytest.raises(ValueError):
        characterise.normalise({"corner": "typical", "folder": tmp_path, "header": tmp_path / "none.spice",
                                "cells": tmp_path / "none.spice", "vdd": 1.8})
    with pytest.raises(ValueError):
        characterise.normalise({"corner": "typical", "folder": tmp_path})


def test_per_bit_offsets_match_one_instant():
    read = eye.ReadEye(single_pole(), stimulus.prbs7(127, seed=0x35))
    h1 = hand_cursors(400e-12)[1][0] / 2
    assert read.height_each(np.full(127, 400e-12 + UI), h1) == pytest.approx(read.height_at(400e-12, h1), abs=1e-9)
    skewed = 400e-12 + np.where(np.arange(127) % 2 == 0, -20e-12, 20e-12)
    assert read.height_each(skewed, h1) < read.height_at(400e-12, h1)
    with pytest.raises(ValueError):
        read.height_each(np.full(126, 400e-12), h1)


def test_delay_table_marks_codes_without_swing():
    points = {0: None, 128: 130e-12, 256: 100e-12, 511: 80e-12}
    table = characterise.delay_table(points)
    assert table[0] == characterise.DEAD_STAGE and table[63] == characterise.DEAD_STAGE
    assert table[128] == pytest.approx(130e-12) and table[511] == pytest.approx(80e-12)
    assert characterise.lock_code(table) in range(64, 256)
    assert abs(table[characterise.lock_code(table)] - 125e-12) < 1e-12
    with pytest.raises(characterise.DesignFailure):
        characterise.delay_table({0: None, 511: None})
    rising = characterise.delay_table({0: 100e-12, 511: 130e-12})
    assert rising[0] == pytest.approx(100e-12) and rising[511] == pytest.approx(130e-12)
    assert abs(rising[characterise.lock_code(rising)] - 125e-12) < 0.1e-12


def test_unbracketed_lock_is_searched_below_the_slowest_working_code():
    # stage current linear in code: 1/122.7 ps at 128 and 1/96.3 ps at 256 reach 1/125 ps near code 119
    points = {0: None, 128: 122.7e-12, 256: 96.3e-12, 511: 73.8e-12}
    assert characterise.unbracketed_code(points) == 119

    # bracketed, no dead code below, or a dead code just below
    assert characterise.unbracketed_code({0: None, 128: 141.8e-12, 256: 116.2e-12}) is None
    assert characterise.unbracketed_code({0: 150e-12, 128: 122.7e-12, 256: 96.3e-12}) is None
    assert characterise.unbracketed_code({127: None, 128: 122.7e-12, 256: 96.3e-12}) is None

    # a far crossing stays above the dead code
    assert characterise.unbracketed_code({100: None, 128: 100e-12, 256: 99e-12}) == 101


def open_loop_waves(path, ckd315_high, stage=125e-12, vdd=1.8):
    """wrdata file of an open-loop run: ck_in and four taps an inverting stage apart, CKD315 with its own high time
    and its falling edge three stages after CKD0 rises."""
    t = np.arange(0, characterise.DLL_STOP, 1e-12)

    def clock(first_rise, high):
        phase = np.mod(t - first_rise + 250e-12, 1e-9) - 250e-12
        return vdd * (np.clip(phase / 30e-12 + 0.5, 0, 1) - np.clip((phase - high) / 30e-12 + 0.5, 0, 1))

    columns = [clock(100e-12, 500e-12), clock(300e-12, 500e-12), clock(300e-12 + stage + 500e-12, 500e-12),
               clock(300e-12 + 2 * stage, 500e-12), clock(300e-12 + 3 * stage + 1e-9 - ckd315_high, ckd315_high)]
    rows = np.column_stack([t, *columns])
    header = "time v(ck_in) v(ckd0) v(ckd225) v(ckd90) v(ckd315)"
    path.mkdir(parents=True, exist_ok=True)
    np.savetxt(path / "waves.txt", rows, header=header, comments="")
    return path


@pytest.mark.parametrize("high", [370e-12, 630e-12])
def test_open_loop_run_with_a_misshapen_tap_counts_as_dead(tmp_path, high):
    run = open_loop_waves(tmp_path / "run", high)
    figures = characterise.dll_figures(run, 1.8)
    assert figures["stage_s"] is None and figures["worst_tap"] == "ckd315"


def test_open_loop_run_gives_stage_delay_and_duties(tmp_path):
    run = open_loop_waves(tmp_path / "run", 480e-12, stage=118e-12)
    figures = characterise.dll_figures(run, 1.8)
    assert figures["stage_s"] == pytest.approx(118e-12, abs=0.3e-12)
    assert figures["ckd0_duty_s"] == pytest.approx(0.0, abs=0.3e-12)


def test_duty_laws_take_the_line_from_the_open_loop_run():
    characterisation = synthetic_characterisation()
    characterisation["line_duty"] = {"code": 200, "ckd225_duty_s": 5e-12, "ckd0_duty_s": -7e-12, "ck_in_duty_s": 1e-12}
    clock = plant.clock_path(characterisation)

    # ck_in is 10 ps long at code 32 and moves 1.25 ps a code; the run's own 1 ps of ck_in duty is taken off
    assert clock["ckd225_duty_s"][0] == pytest.approx(14e-12)
    assert clock["ckd225_duty_s"][1] == pytest.approx(1.25e-12)
    assert clock["ckd0_duty_s"][0] == pytest.approx(-16e-12)
    assert clock["ckd0_per_rck_code_s"] == pytest.approx(-1.25e-12)
    assert clock["duty_code"] == 21


@pytest.mark.parametrize("high", [470e-12, 530e-12])
def test_chain_source_has_the_asked_high_time(high):
    words = characterise.duty_clock_pwl(1.8, high, 4.2e-9).split()
    t, v = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    grid = np.arange(0, t[-1], 0.5e-12)
    wave = np.interp(grid, t, v)
    rises = characterise.crossings(grid, wave, 0.9, True)
    assert rises[0] == pytest.approx(characterise.SOURCE_START, abs=1e-12)
    assert characterise.high_time_error(grid, wave, 0.9, 0.0) == pytest.approx(high - 500e-12, abs=0.5e-12)


def test_chain_runs_where_training_will_null_both_taps():
    # the line makes CKD225 20 ps long and CKD0 8 ps short; the balance moves CKD0 2 ps a code
    line = {"ckd225_duty_s": 21e-12, "ckd0_duty_s": -9e-12, "ck_in_duty_s": 1e-12}
    balance = {8: {"ckd0_duty_s": -26e-12}, 24: {"ckd0_duty_s": 6e-12}}
    ck_in, code = characterise.trained_point(line, balance)
    assert ck_in == pytest.approx(-20e-12)
    # CKD0 is then 12 ps long, so the balance goes 6 codes down
    assert code == 10

    # clipped to the trim and to an eighth of a period
    ck_in, code = characterise.trained_point({**line, "ckd225_duty_s": -300e-12, "ckd0_duty_s": 200e-12}, balance)
    assert ck_in == pytest.approx(125e-12) and code == 0
    assert characterise.trained_point(line, None) == (pytest.approx(-20e-12), 16)


def test_delay_table_keeps_rising_below_the_slowest_working_code():
    points = {0: None, 119: 125.1e-12, 128: 122.7e-12, 256: 96.3e-12, 511: 73.8e-12}
    table = characterise.delay_table(points)
    assert table[59] == characterise.DEAD_STAGE
    # 1/125.1 ps less 59 codes of (1/122.7 - 1/125.1) / 9 gives 143.5 ps
    assert table[60] == pytest.approx(143.5e-12, abs=0.3e-12)
    assert np.all(np.diff(table[60:]) < 0)
    assert characterise.lock_code(table) == 119


def test_duty_laws_need_the_line_duty():
    characterisation = synthetic_characterisation()
    del characterisation["line_duty"]
    with pytest.raises(ValueError):
        plant.clock_path(characterisation)
