"""DLL measurement tests"""

import re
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


def test_bench_cells_are_added_once():
    print("a netlist without the duty load, the termination enable and the pull-down gets each once, with its parts")
    text = (ROOT / "circuits/clock/dll_duty_detector.spice").read_text()
    start = text.index(".subckt dll_duty_detector_load")
    without = text[:start] + text[text.index(".ends", start) + len(".ends"):]
    added, names = dll.with_cells(without)
    assert sorted(names) == ["dll_duty_detector_load", "rck_term_enable", "tx_pulldown"]
    for cell in ("dll_duty_detector_load", "dll_duty_detector_section", "rck_term_enable", "tx_pulldown", "tx_pulldown_leg"):
        assert len(re.findall(rf"(?m)^\.subckt {cell} ", added)) == 1
    again, names = dll.with_cells(added)
    assert again == added and names == []
    with pytest.raises(ValueError):
        dll.with_cells("* nothing\n", {"dll_duty_detector_load": "circuits/clock/dll_phase_detector.spice"})


def test_effective_stage_weighs_the_middle_stage_twice():
    print("stages of 120, 125 and 130 ps: the detector balances (120 + 2 x 125 + 130) / 4 = 125 ps")
    waves = taps(shifts={"ckd225": -5e-12, "ckd90": -5e-12})
    edges = dll_measure.tap_edges(waves, VDD / 2, 2e-9)
    assert dll_measure.effective_stage(edges) == pytest.approx(125e-12, abs=0.05e-12)
    print("stages of 130, 120 and 125 ps: the short middle stage counts twice, 123.75 ps")
    waves = taps(shifts={"ckd225": 5e-12})
    edges = dll_measure.tap_edges(waves, VDD / 2, 2e-9)
    assert dll_measure.effective_stage(edges) == pytest.approx(123.75e-12, abs=0.05e-12)
    waves = taps(stage=131e-12)
    edges = dll_measure.tap_edges(waves, VDD / 2, 2e-9)
    assert dll_measure.effective_stage(edges) == pytest.approx(131e-12, abs=0.05e-12)
    del edges["ckd315", "fall"]
    with pytest.raises(ValueError):
        dll_measure.effective_stage(edges)


def test_effective_stage_sees_a_short_first_stage():
    print("CKD0 5 ps late makes stage 1 5 ps short: the balanced delay drops by 1.25 ps")
    waves = taps(shifts={"ckd0": 5e-12})
    edges = dll_measure.tap_edges(waves, VDD / 2, 2e-9)
    assert dll_measure.effective_stage(edges) == pytest.approx(123.75e-12, abs=0.05e-12)


def views_waves(reference=0.9, kicked=0.88, **levels):
    """Averager outputs held at levels, and a duty reference that a strobe later kicks."""
    time = np.linspace(0, 10e-9, 11)
    waves = {"time": time, "xduty.filter_low": np.where(time < 5e-9, reference, kicked)}
    for name in ("ref", "late", "ckd0", "ckd225"):
        waves[f"avg_{name}"] = np.full_like(time, levels.get(name, 0.9))
    return waves


def test_detector_views_known_values_and_signs():
    print("ref 20 mV over late reads +20 mV, CKD225 3 mV over the reference +3 mV, CKD0 2 mV under it -2 mV")
    views = dll.detector_views(views_waves(ref=0.92, late=0.90, ckd225=0.903, ckd0=0.898))
    assert views["view_phase"] == pytest.approx(20.0, abs=1e-6)
    assert views["view_ckd225"] == pytest.approx(3.0, abs=1e-6)
    assert views["view_ckd0"] == pytest.approx(-2.0, abs=1e-6)
    views = dll.detector_views(views_waves(ref=0.90, late=0.92))
    assert views["view_phase"] == pytest.approx(-20.0, abs=1e-6)


def test_detector_views_take_the_reference_before_the_strobes():
    print("a strobe kicks the reference down 20 mV later in the run; the view still uses the level before it")
    views = dll.detector_views(views_waves(reference=0.9, kicked=0.88, ckd0=0.9))
    assert views["view_ckd0"] == pytest.approx(0.0, abs=1e-6)


def test_detector_views_reject_missing_input():
    print("a run without an averager output must fail")
    waves = views_waves()
    del waves["avg_late"]
    with pytest.raises(ValueError):
        dll.detector_views(waves)


def test_forget_drops_decisions_taken_more_than_a_code_away():
    print("a CKD0 decision taken two trim codes away is dropped, one taken a code away in trim and code is kept")
    loop = dll.Loop("ckd0", "balance", 32, -1, 20.0, 8)
    loop.decide(20, True, False, {"code": 150, "trim": 31, "balance": 20})
    loop.decide(21, True, False, {"code": 151, "trim": 32, "balance": 21})
    loop.decide(19, False, True, {"code": 150, "trim": 28, "balance": 19})
    loop.forget({"code": 150, "trim": 30, "balance": 20})
    assert sorted(loop.decisions) == [20]
    loop.forget({"code": 152, "trim": 30, "balance": 20})
    assert loop.decisions == {}


def test_next_codes_change_one_knob_trim_first():
    print("with every loop wanting a move, the next run changes the receiver trim alone, then the balance, then the code")
    loops = {"phase": dll.Loop("phase", "code", 512, 1, 200.0, 16), "ckd225": dll.Loop("ckd225", "trim", 64, -1, 29.0, 8),
             "ckd0": dll.Loop("ckd0", "balance", 32, -1, 19.0, 8)}
    home = {"code": 200, "trim": 29, "balance": 19}
    assert dll.next_codes(home, {"phase": 201, "ckd225": 28, "ckd0": 18}, loops) == {"code": 200, "trim": 28, "balance": 19}
    assert dll.next_codes(home, {"phase": 201, "ckd225": None, "ckd0": 18}, loops) == {"code": 200, "trim": 29, "balance": 18}
    assert dll.next_codes(home, {"phase": 199, "ckd225": None, "ckd0": None}, loops) == {"code": 199, "trim": 29, "balance": 19}
    assert dll.next_codes(home, {"phase": None, "ckd225": None, "ckd0": None}, loops) == home


@pytest.mark.parametrize("offset", [10.0, -10.0])
def test_offset_band_brackets_a_forced_offset(offset):
    print(f"decisions of a detector {offset:+.0f} mV off bound its offset to the band between the demands that flipped")
    decisions = [(demand, demand + offset > 0, demand - offset > 0) for demand in (20.0, 5.0, -15.0, -3.0)]
    low, high = dll.offset_band(decisions)
    assert low < offset < high
    assert high - low <= 10.0 + 1e-9
    straight, crossed = dll.kind_crossings(offset - 1, offset + 1, 20.0, -5.0, 100)
    assert straight == pytest.approx(100 + (20.0 + offset) / 5.0)
    assert crossed == pytest.approx(100 + (20.0 - offset) / 5.0)


def test_kind_crossings_without_a_band_fall_on_the_view():
    print("with no decision yet both crossings sit where the view crosses zero")
    assert dll.kind_crossings(-np.inf, np.inf, 10.0, -5.0, 50) == (52.0, 52.0)


def test_plant_finds_known_crossings():
    print("a linear line whose views cross at stage 125 ps, trim 30 and balance 18 is found from four runs")

    def figures(code, trim, balance):
        delay = 1e-9 / (4.0 + code * 0.02)
        return {"effective": delay, "view_phase": 12.5 * (delay * 1e12 - 125) + 2.0 * (balance - 18),
                "view_ckd225": 3.5 * (trim - 30) + 1.5 * (balance - 18), "view_ckd0": -3.0 * (trim - 30) + 3.0 * (balance - 18)}

    plant = dll.Plant()
    for codes in ({"code": 112, "trim": 32, "balance": 16}, {"code": 192, "trim": 32, "balance": 16},
                  {"code": 200, "trim": 29, "balance": 20}, {"code": 195, "trim": 31, "balance": 19}):
        plant.add(codes, figures(**codes))
    estimate = plant.start({"code": 150, "trim": 32, "balance": 16})
    assert estimate["code"] == pytest.approx(200.0, abs=0.5)
    assert estimate["trim"] == pytest.approx(30.0, abs=0.1)
    assert estimate["balance"] == pytest.approx(18.0, abs=0.1)


def test_decision_deck_swaps_only_the_crossed_strobe():
    print("in the decision deck the swap is low at each straight strobe and high at each crossed one, after every hold")
    setting = {"vdd": 1.8, "header": "header.spice", "cells": "cells.spice", "channel": "channel.spice", "pu_code": 20,
               "drives": {"ref": ["xphase.a", "xphase.b"], "late": ["xphase.c", "xphase.d"]}}
    text, saved, pairs, release = dll.decision_run(setting, {"code": 150, "trim": 32, "balance": 16})

    def pwl(name):
        values = [float(value) for value in re.search(rf"(?m)^v{name} \S+ 0 pwl\(([^)]*)\)", text)[1].split()]
        return np.array(values[0::2]), np.array(values[1::2])

    swap_time, swap_level = pwl("swap")
    strobe_time, strobe_level = pwl("strobe")
    assert [tap for tap, _ in pairs] == ["ckd225", "ckd0"]
    for _, pair in pairs:
        assert pair >= release + dll.SETTLE - 1e-15
        assert np.interp(pair + 0.1e-9, strobe_time, strobe_level) == pytest.approx(1.8)
        assert np.interp(pair + 0.1e-9, swap_time, swap_level) == pytest.approx(0.0)
        assert np.interp(pair + dll.PAIR_SPACING + 0.1e-9, swap_time, swap_level) == pytest.approx(1.8)
    hold_ends = [float(match) for match in re.findall(r"(?m)^vhold_control\d+ \S+ 0 pwl\(.* (\S+) 0\)$", text)]
    assert hold_ends and max(hold_ends) < pairs[-1][1]
    assert "v(avg_ckd0_late)" in saved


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
    print("past a stale estimate at 154.3 the phase loop steps 1, 1, 2, 4 codes, doubling with each decision above it")
    loop = dll.Loop("phase", "code", 512, 1, 154.3, 16)
    for value, expected in ((154, 155), (155, 156), (156, 158), (158, 162)):
        loop.decide(value, True, False)
        assert loop.next_value() == expected


FLAT_DETECTOR = """.subckt dll_phase_detector ckd0 ckd90 ckd225 ckd315 swap strobe up vdd vss
X1 net_a filter_ref vss sky130_fd_pr__res_high_po_0p35 l=200
X2 filter_ref net_b vss sky130_fd_pr__res_xhigh_po_0p35 l=27.1
X3 net_c filter_ref vss sky130_fd_pr__res_high_po_0p35 l=200
X4 filter_ref net_d vss sky130_fd_pr__res_high_po_0p35 l=200
X5 net_e filter_late vss sky130_fd_pr__res_high_po_0p35 l=200
X6 net_f filter_late vss sky130_fd_pr__res_high_po_0p35 l=200
X7 filter_late net_g vss sky130_fd_pr__res_high_po_0p35 l=200
X8 net_h
+ filter_late vss sky130_fd_pr__res_high_po_0p35 l=200
X9 net_a net_i vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15
X10 filter_ref vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
Cw1 net_a filter_late 1e-16
.ends
"""


def test_phase_drives_of_the_schematic():
    print("the schematic's drive nets sit inside the eight mixer branches, four on each filter")
    drives = dll.phase_drives((ROOT / "circuits/clock/dll_phase_detector.spice").read_text())
    assert drives["ref"] == [f"xphase.{name}.drive" for name in ("xref_ab", "xref_ab_crossed", "xref_ba", "xref_ba_crossed")]
    assert drives["late"] == [f"xphase.{name}.drive" for name in ("xlate_ab", "xlate_ab_crossed", "xlate_ba", "xlate_ba_crossed")]


def test_phase_drives_of_a_flat_cell():
    print("in a flat extracted cell the drive nets are the far ends of the poly resistors on each filter, either way round")
    drives = dll.phase_drives(FLAT_DETECTOR)
    assert drives["ref"] == ["xphase.net_a", "xphase.net_b", "xphase.net_c", "xphase.net_d"]
    assert drives["late"] == ["xphase.net_e", "xphase.net_f", "xphase.net_g", "xphase.net_h"]


def test_phase_drives_reject_a_missing_or_short_cell():
    print("no detector, or a side with three resistors, must fail")
    with pytest.raises(ValueError):
        dll.phase_drives("* nothing\n")
    with pytest.raises(ValueError):
        dll.phase_drives(FLAT_DETECTOR.replace("X3 net_c filter_ref", "X3 net_c net_x"))


@pytest.mark.parametrize("corner, first", [("typical", 0.375e-9), ("slow", 0.575e-9), ("slow_cold", 0.575e-9), ("fast_highrc", 0.25e-9)])
def test_read_clock_starts_part_way_into_a_high_half(corner, first):
    print(f"at {corner} the read clock leaves mid-level at 0.5 ns, falls through it {first * 1e12:.0f} ps later, then runs at 1 ns")
    assert dll.first_high(corner) == pytest.approx(first)
    text = dll.read_clock(6e-9, VDD, dll.first_high(corner))
    values = [float(value) for value in re.search(r"pwl\(([^)]*)\)", text)[1].split()]
    time, level = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(time) > 0)
    falls = dll_measure.crossings(time, level, VDD / 2, "fall")
    rises = dll_measure.crossings(time, level, VDD / 2, "rise")
    assert falls[0] == pytest.approx(0.5e-9 + first, abs=1e-12)
    assert np.allclose(np.diff(falls), PERIOD)
    assert rises[0] > falls[0]
    count = min(len(rises), len(falls))
    assert np.allclose(rises[:count] - falls[:count], PERIOD / 2)


def test_decks_hold_the_bias_until_the_line_has_started():
    print("every deck holds vbn and vbp on bench capacitors until 2.5 ns, and the open-loop deck rests the dummy loads too")
    setting = {"vdd": 1.8, "header": "header.spice", "cells": "cells.spice", "channel": "channel.spice", "pu_code": 20,
               "drives": {"ref": ["xphase.a", "xphase.b"], "late": ["xphase.c", "xphase.d"]}}
    text, _ = dll.open_loop_run(setting, {"code": 150, "trim": 32, "balance": 16})
    for node in ("vbn", "vbp"):
        assert re.search(rf"(?m)^sbias_hold_{node} {node} bias_hold_{node} bias_hold_control 0 filter_hold$", text)
    assert "pwl(0 {vdd} 2.5e-09 {vdd} 2.55e-09 0)" in text
    assert "xduty_load90.middle hold_rest" in text and "xduty_load315.middle hold_rest" in text
    assert "Warning" not in text and "xsel" not in text


def test_forced_offset_reaches_a_flat_strongarm():
    print("in a flat cell the offset source feeds every gate on sense_p and no drain or source")
    flat = FLAT_DETECTOR.replace("X10 filter_ref", "X11 node_n sense_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.18\n"
                                 "X12 node_n sense_p tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.18\n"
                                 "X13 sense_p swap_on filter_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\nX10 filter_ref")
    duty = (ROOT / "circuits/clock/dll_duty_detector.spice").read_text()
    forced = dll.forced_offset(flat + duty, -25)
    assert forced.count("node_n sense_forced tail") == 2
    assert "X13 sense_p swap_on filter_ref" in forced
    assert forced.count("vforced_offset sense_forced sense_p dc -0.025") == 2


def test_window_mean_of_a_known_clock():
    print("a clock high for 600 ps of each 1 ns period averages 0.6 of the supply over whole periods, 1.0 over a high part")
    waves = taps()
    waves["ckd0"] = square(waves["time"], 1e-9, 0.6e-9)
    assert dll_measure.window_mean(waves["time"], waves["ckd0"], 3e-9, 5e-9) == pytest.approx(0.6 * VDD, abs=2e-3)
    assert dll_measure.window_mean(waves["time"], waves["ckd0"], 3.1e-9, 3.5e-9) == pytest.approx(VDD, abs=1e-9)
    assert dll_measure.window_mean(waves["time"], waves["ckd0"], 3.7e-9, 3.9e-9) == pytest.approx(0.0, abs=1e-9)


def test_window_mean_rejects_a_window_off_the_trace():
    print("a window past the trace's end, a reversed window or a garbled trace must fail")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        dll_measure.window_mean(time, np.ones(11), 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        dll_measure.window_mean(time, np.ones(11), 0.6e-9, 0.5e-9)
    with pytest.raises(ValueError):
        dll_measure.window_mean(time[::-1], np.ones(11), 0.2e-9, 0.5e-9)


def test_loop_pairs_give_the_phase_loop_the_first_tap():
    print("a run strobing CKD0 alone feeds the CKD0 and phase loops, one strobing both feeds all three, none feeds none")
    first, second = ([True, False], [False, False], 1.0, 2.0), ([False, True], [True, True], 3.0, 4.0)
    assert dll.loop_pairs({"ckd0": first}) == {"ckd0": first, "phase": first}
    assert dll.loop_pairs({"ckd225": first, "ckd0": second}) == {"ckd225": first, "ckd0": second, "phase": first}
    assert dll.loop_pairs({}) == {}


def test_decision_deck_without_strobes_runs_four_periods_past_release():
    print("the run at the final codes strobes nothing and stops four periods after the filters are released")
    setting = {"vdd": 1.8, "header": "header.spice", "cells": "cells.spice", "channel": "channel.spice", "pu_code": 20,
               "drives": {"ref": ["xphase.a", "xphase.b"], "late": ["xphase.c", "xphase.d"]}}
    text, saved, pairs, release = dll.decision_run(setting, {"code": 150, "trim": 32, "balance": 16}, taps=())
    assert pairs == []
    stop = float(re.search(r"(?m)^\.tran \S+ (\S+) ", text)[1])
    assert stop == pytest.approx(release + 4 * PERIOD + 0.1e-9)
    text, saved, pairs, release = dll.decision_run(setting, {"code": 150, "trim": 32, "balance": 16}, taps=("ckd0",))
    assert [tap for tap, _ in pairs] == ["ckd0"]
    assert re.search(r"(?m)^vtap_sel tap_sel_source 0 pwl\(0 0(\.0)?\)$", text)


def test_loop_steps_one_code_to_an_estimate_next_door():
    print("raise at 28 and 29 with the crossing estimated at 29.5: the next trim is 30, not a doubled step to 31")
    loop = dll.Loop("ckd225", "trim", 64, -1, 29.5, 8)
    loop.decide(28, False, True)
    loop.decide(29, False, True)
    assert loop.next_value() == 30
    print("lower at 20 and 19 with the crossing estimated at 18.5: the next is 18")
    loop = dll.Loop("ckd225", "trim", 64, -1, 18.5, 8)
    loop.decide(20, True, False)
    loop.decide(19, True, False)
    assert loop.next_value() == 18


def test_kind_crossings_of_a_one_sided_band_sit_1_mv_beyond_it():
    print("an offset known only to lie above 8 mV is placed at 9 mV, one below -8 mV at -9 mV")
    assert dll.kind_crossings(8.0, np.inf, 0.0, -2.0, 30) == (pytest.approx(34.5), pytest.approx(25.5))
    assert dll.kind_crossings(-np.inf, -8.0, 0.0, -2.0, 30) == (pytest.approx(25.5), pytest.approx(34.5))


def test_loop_steps_one_code_past_an_estimate_just_behind():
    print("lower at 21, 20 and 19 with the straight crossing estimated at 19.2: the next trim is 18, not a jump to 15")
    loop = dll.Loop("ckd225", "trim", 64, -1, 19.2, 8)
    for value in (21, 20, 19):
        loop.decide(value, True, False)
    assert loop.next_value() == 18


def test_operating_point_overflow_is_recovered_only_before_the_solution():
    print("a power overflow in a B-source before the initial transient solution is recovered; later or other errors are not")
    log = ("Error: 3.77306e+170, 2 out of range for ^\n    in line b.xphase.x218.x0.brbody\n"
           "Note: Dynamic gmin stepping completed\nInitial Transient Solution\n--------------------------\n")
    assert dll.operating_point_overflow_only(log)
    assert not dll.operating_point_overflow_only(log + "Error: 1e+200, 2 out of range for ^\n")
    assert not dll.operating_point_overflow_only("Error: singular matrix\n" + log)
    assert not dll.operating_point_overflow_only("Error: 3.77306e+170, 2 out of range for ^\n")
    assert not dll.operating_point_overflow_only("Initial Transient Solution\n")
