# Tests of the logic bench's plant and result parsing

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import logic_bench  # noqa: E402
import plant  # noqa: E402
import synthetic  # noqa: E402


def uniform_plant(trim_step, base=400.0, eye=(820.0, 1080.0)):
    data = synthetic.build("typical")
    data["read"]["insertion_ps"] = [[base + 125.0 * phase + trim_step * trim for trim in range(16)]
                                    for phase in range(8)]
    data["read"]["eye_open_ps"] = [list(eye)]
    return data


def test_trim_span_rounds_up_to_cover_a_phase_step():
    assert plant.trim_span(uniform_plant(10.0)) == [13] * 8
    assert plant.trim_span(uniform_plant(20.0)) == [7] * 8
    assert plant.trim_span(uniform_plant(125.0 / 6)) == [6] * 8
    assert plant.trim_span(uniform_plant(5.0)) == [16] * 8


def test_trim_span_follows_each_phase_step():
    data = uniform_plant(10.0)
    starts = [0.0, 110.0, 250.0, 370.0, 500.0, 640.0, 750.0, 880.0]
    data["read"]["insertion_ps"] = [[400.0 + start + 10.0 * trim for trim in range(16)] for start in starts]
    assert plant.trim_span(data) == [11, 14, 12, 13, 14, 11, 13, 12]


def test_trim_span_rejects_a_falling_trim():
    with pytest.raises(ValueError):
        plant.trim_span(uniform_plant(-10.0))


def test_trim_span_stops_where_the_trim_turns_back():
    data = uniform_plant(10.0)
    for row in data["read"]["insertion_ps"]:
        row[6] = row[5] - 3.0
    assert plant.trim_span(data) == [6] * 8


def test_delay_registers_fold_phases_into_one_period():
    data = uniform_plant(20.0, base=640.0)
    starts = [0.0, 110.0, 250.0, 370.0, 500.0, 640.0, 750.0, 880.0]
    data["read"]["insertion_ps"] = [[640.0 + start + 20.0 * trim for trim in range(16)] for start in starts]
    phase_delay, trim_delay = plant.delay_registers(data)
    assert phase_delay == [0, 110, 250, 370, 500, 640, 750, 880]
    assert trim_delay == [20 * trim for trim in range(16)]


def test_delay_registers_wrap_a_phase_that_starts_before_phase_0():
    data = uniform_plant(10.0)
    data["read"]["insertion_ps"][0] = [row + 1000.0 for row in data["read"]["insertion_ps"][0]]
    data["read"]["insertion_ps"][3] = [row - 1000.0 for row in data["read"]["insertion_ps"][3]]
    phase_delay, trim_delay = plant.delay_registers(data)
    assert phase_delay == [0, 125, 250, 375, 500, 625, 750, 875]
    assert trim_delay[15] == 150


def test_delay_registers_take_the_mean_trim_and_hold_it_in_range():
    data = uniform_plant(10.0)
    for phase, row in enumerate(data["read"]["insertion_ps"]):
        row[4] = row[0] + (30.0 if phase < 4 else 50.0)
        row[1] = row[0] - 6.0
    phase_delay, trim_delay = plant.delay_registers(data)
    assert trim_delay[4] == 40
    assert trim_delay[1] == 0
    assert trim_delay[0] == 0


def test_eye_folds_into_one_unit_interval():
    data = uniform_plant(10.0)
    assert plant.eye_open(data, 950.0)
    assert plant.eye_open(data, 450.0)
    assert plant.eye_open(data, 1950.0)
    assert not plant.eye_open(data, 700.0)
    assert not plant.eye_open(data, 820.0)
    assert not plant.eye_open(data, 1080.0)


def test_centring_error_has_the_sign_of_a_late_sample():
    data = uniform_plant(10.0)
    assert plant.eye_centre(data, 960.0) == pytest.approx(10.0)
    assert plant.eye_centre(data, 440.0) == pytest.approx(-10.0)
    assert plant.centring_error(data, 4, 5) == pytest.approx(400 + 500 + 50 - 950)


def test_nearest_code_in_either_order():
    assert plant.nearest([300.0, 250.0, 235.0, 200.0], 240.0) == 2
    assert plant.nearest([200.0, 235.0, 250.0, 300.0], 240.0) == 1


def test_ideal_codes_follow_the_tables():
    data = synthetic.build("typical")
    ideal = plant.ideal_codes(data)
    assert abs(data["zq"]["pullup_ohm"][ideal["pu_code"]] - 240.0) < 5.0
    assert abs(data["dll"]["stage_delay_ps"][ideal["dll_code"]] - 125.0) < 0.5
    assert ideal["rck_duty"] == 35
    assert ideal["balance"] == 15


def test_raw_decisions_invert_with_swap():
    data = synthetic.build("typical")
    data["zq"]["offset_mv"] = 0.0
    model = plant.Plant(data, dut=None)
    strong, weak = 60, 5
    assert model.zq_raw(0, 0, strong, 32) == 1
    assert model.zq_raw(0, 1, strong, 32) == 0
    assert model.zq_raw(0, 0, weak, 32) == 0
    assert model.phase_raw(0, 0) == 1
    assert model.phase_raw(0, 1) == 0
    assert model.phase_raw(511, 0) == 0


def test_missing_or_garbled_plant_fails(tmp_path):
    data = synthetic.build("typical")
    del data["dll"]["ckd0_duty_ps"]
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        plant.load(path)
    data = synthetic.build("typical")
    data["zq"]["pullup_ohm"] = data["zq"]["pullup_ohm"][:40]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        plant.load(path)
    with pytest.raises(FileNotFoundError):
        plant.load(tmp_path / "absent.json")


def test_failures_count_unfinished_cases(tmp_path):
    log = tmp_path / "checks.jsonl"
    records = [
        {"case": "a", "event": "start"},
        {"case": "a", "check": "one", "pass": True, "detail": ""},
        {"case": "a", "check": "two", "pass": False, "detail": ""},
        {"case": "a", "event": "end"},
        {"case": "b", "event": "start"},
        {"case": "b", "check": "three", "pass": True, "detail": ""},
    ]
    log.write_text("".join(json.dumps(record) + "\n" for record in records))
    failures, checks, unfinished = logic_bench.count_failures(log)
    assert (failures, checks, unfinished) == (2, 3, ["b"])


def test_garbled_check_log_fails(tmp_path):
    log = tmp_path / "checks.jsonl"
    log.write_text("{not json\n")
    with pytest.raises(json.JSONDecodeError):
        logic_bench.count_failures(log)


def test_unreported_cases_are_missing(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite name="logic_cases">'
                       '<testcase classname="logic_cases" name="bringup" /></testsuite></testsuites>')
    missing = logic_bench.missing_tests(results)
    assert "bringup" not in missing
    assert "zq_cannot_converge" in missing and "periodic_zq" in missing
    assert logic_bench.missing_tests(results, ["bringup"]) == []
    assert "bringup" in logic_bench.missing_tests(tmp_path / "absent.xml")
