"""DLL measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import dll, dll_measure  # noqa: E402

PERIOD = 1e-9
VDD = 1.8
EDGE = 60e-12


def square(times, rise, high_time, invert=False):
    """Clock of 1 ns with linear edges whose mid-swing rising crossing is at rise plus whole periods."""
    phase = np.mod(times - rise + EDGE / 2, PERIOD)
    level = np.clip(phase / EDGE, 0, 1) - np.clip((phase - high_time) / EDGE, 0, 1)
    level = np.clip(level, 0, 1)
    return VDD * (1 - level if invert else level)


def taps(stage=125e-12, shifts=None, duty=0.0):
    """Four taps of an ideal line, CKD0 rising at 1 ns, each stage inverting, with optional edge shifts."""
    shifts = shifts or {}
    times = np.arange(0, 12e-9, 1e-12)
    waves = {"time": times}
    for index, tap in enumerate(dll_measure.STAGES):
        delay = 1e-9 + index * stage + shifts.get(tap, 0.0)
        inverted = index % 2 == 1
        # An inverted tap falls at its delay, so its rising crossing sits half a period minus the duty later.
        rise = delay + PERIOD / 2 - duty if inverted else delay
        waves[tap] = square(times, rise, PERIOD / 2 + duty)
    return waves


def errors_of(waves):
    edges = dll_measure.tap_edges(waves, VDD / 2, 2e-9)
    return dll_measure.phase_errors(edges)


def test_ideal_line_has_no_phase_error():
    print("ideal taps at T/8 a stage")
    errors = errors_of(taps())
    assert sorted(errors) == [0, 45, 90, 135, 180, 225, 270, 315]
    assert max(abs(value) for value in errors.values()) < 0.02


def test_long_stage_gives_known_errors():
    print("taps at 130 ps a stage: the k-th stage is k x 5 ps late, 1.8 degrees each")
    errors = errors_of(taps(stage=130e-12))
    for phase, stages in ((45, 1), (90, 2), (135, 3), (225, 1), (270, 2), (315, 3)):
        assert errors[phase] == pytest.approx(stages * 1.8, abs=0.02)
    assert errors[180] == pytest.approx(0.0, abs=0.02)


def test_duty_moves_only_the_complements():
    print("CKD0 high for 510 ps: its falling edge, the 180 degree phase, is 3.6 degrees late")
    waves = taps()
    waves["ckd0"] = square(waves["time"], 1e-9, PERIOD / 2 + 10e-12)
    errors = errors_of(waves)
    assert errors[180] == pytest.approx(3.6, abs=0.02)
    assert errors[0] == pytest.approx(0.0, abs=0.02)
    assert errors[90] == pytest.approx(0.0, abs=0.02)


def test_swapped_edge_is_caught():
    print("CKD90 inverted by mistake: its edges land 180 degrees off and are not taken as phases")
    waves = taps()
    waves["ckd90"] = VDD - waves["ckd90"]
    with pytest.raises(ValueError):
        errors_of(waves)


def test_late_tap_sign():
    print("CKD315 4 ps late: 135 and 315 degrees read +1.44, not -1.44")
    errors = errors_of(taps(shifts={"ckd315": 4e-12}))
    assert errors[135] == pytest.approx(1.44, abs=0.02)
    assert errors[315] == pytest.approx(1.44, abs=0.02)


@pytest.mark.parametrize("order", [(45, 270), (270, 45)])
def test_worst_pick_in_both_orders(order):
    print(f"worst of two unequal errors, {order[0]} first")
    values = {order[0]: -2.5 if order[0] == 45 else 1.0, order[1]: -2.5 if order[1] == 45 else 1.0}
    phase, magnitude = dll_measure.worst(values)
    assert phase == 45
    assert magnitude == pytest.approx(2.5)


def test_worst_rejects_missing_and_garbled():
    print("no errors, or a non-finite one, must fail")
    with pytest.raises(ValueError):
        dll_measure.worst({})
    with pytest.raises(ValueError):
        dll_measure.worst({0: 0.0, 45: float("nan")})


def test_missing_tap_fails():
    print("a missing tap must fail")
    waves = taps()
    del waves["ckd225"]
    with pytest.raises(ValueError):
        dll_measure.tap_edges(waves, VDD / 2, 2e-9)


def test_dead_tap_fails():
    print("a tap stuck low must fail")
    waves = taps()
    waves["ckd315"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        errors_of(waves)


def test_garbled_time_axis_fails():
    print("a time axis that runs backwards must fail")
    waves = taps()
    waves["time"] = waves["time"][::-1].copy()
    with pytest.raises(ValueError):
        dll_measure.tap_edges(waves, VDD / 2, 2e-9)


def test_stage_delay_and_duty():
    print("stage delay 131 ps and a 7 ps long high time read back")
    waves = taps(stage=131e-12)
    edges = dll_measure.tap_edges(waves, VDD / 2, 2e-9)
    assert dll_measure.stage_delay(edges) == pytest.approx(131e-12, abs=0.1e-12)
    waves = taps(duty=7e-12)
    edges = dll_measure.tap_edges(waves, VDD / 2, 2e-9)
    assert dll_measure.duty_error(edges["ckd0", "rise"], edges["ckd0", "fall"]) == pytest.approx(7e-12, abs=0.1e-12)
    assert dll_measure.duty_error(edges["ckd225", "rise"], edges["ckd225", "fall"]) == pytest.approx(7e-12, abs=0.1e-12)
    with pytest.raises(ValueError):
        dll_measure.duty_error([], [])


def test_loop_applies_mean_of_crossings():
    print("straight decisions cross between 140 and 141, crossed ones between 136 and 137: code 139")
    loop = dll.Loop("phase", "code", 512, 1, 138.4, 16)
    for value in range(134, 144):
        straight_raw = value <= 140
        crossed_raw = not value <= 136
        loop.decide(value, straight_raw, crossed_raw)
    assert loop.resolved()
    assert loop.crossings() == [140.5, 136.5]
    assert loop.value() == 139


def test_loop_searches_outward_and_bisects():
    print("all decisions say raise: the next value lies above, at the refined estimate, then the bracket is bisected")
    loop = dll.Loop("phase", "code", 512, 1, 100.2, 16)
    assert loop.next_value() == 100
    loop.decide(100, True, False)
    assert loop.next_value() == 101
    loop.decide(101, True, False)
    loop.start = 105.6
    assert loop.next_value() == 105
    loop.decide(105, False, True)
    assert loop.next_value() == 103
    loop.decide(103, True, False)
    assert loop.next_value() == 104
    loop.decide(104, False, True)
    assert loop.resolved()
    assert loop.crossings() == [103.5, 103.5]
    assert loop.value() == 104


def test_loop_searches_downward():
    print("all decisions say lower: the next value lies below")
    loop = dll.Loop("ckd0", "balance", 32, -1, 20.4, 4)
    loop.decide(20, True, False)
    assert loop.next_value() == 19
    loop.decide(19, False, True)
    assert loop.resolved()
    assert loop.value() == 20


def test_duty_loop_sign():
    print("a duty loop lowers its trim while the tap is high too long")
    loop = dll.Loop("ckd225", "trim", 64, -1, 31.6, 4)
    loop.decide(31, False, True)
    loop.decide(32, True, False)
    assert loop.crossings() == [31.5, 31.5]
    assert loop.value() == 32


def test_forced_offset_edits_both_detectors():
    print("a forced offset puts one source ahead of each detector strongarm")
    text = "\n".join((ROOT / "circuits/clock" / name).read_text() for name in ("dll_phase_detector.spice", "dll_duty_detector.spice"))
    forced = dll.forced_offset(text, 25)
    assert forced.count("vforced_offset sense_forced sense_p dc 0.025") == 2
    assert dll.forced_offset(text, 0) == text
    with pytest.raises(ValueError):
        dll.forced_offset("* no detectors\n", 25)


def test_duty_load_is_added_once():
    print("a netlist without the duty detector's load gets it once")
    text = (ROOT / "circuits/clock/dll_duty_detector.spice").read_text()
    start = text.index(".subckt dll_duty_detector_load")
    without = text[:start] + text[text.index(".ends", start) + len(".ends"):]
    added = dll.with_duty_load(without)
    assert added.count(".subckt dll_duty_detector_load ") == 1
    assert dll.with_duty_load(added) == added


def test_duty_loop_steps_no_further_than_its_reach():
    print("an estimate that jumps 20 codes away moves a duty loop by 4 at most")
    loop = dll.Loop("ckd225", "trim", 64, -1, 40.2, 4)
    loop.decide(40, True, False)
    loop.start = 60.0
    assert loop.next_value() == 39
    loop = dll.Loop("ckd225", "trim", 64, -1, 40.2, 4)
    loop.decide(40, False, True)
    loop.start = 60.0
    assert loop.next_value() == 44


def test_loop_doubles_its_step_past_the_estimate():
    print("past a stale estimate the phase loop steps 1, 2, 4 codes")
    loop = dll.Loop("phase", "code", 512, 1, 154.3, 16)
    for value, expected in ((154, 155), (155, 157), (157, 161)):
        loop.decide(value, True, False)
        assert loop.next_value() == expected
