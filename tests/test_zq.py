"""ZQ measurement tests"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import zq, zq_measure  # noqa: E402

CODES = zq_measure.CODES


def table_from(normal_first, swapped_first, rising=True):
    """Raw decisions whose corrected value flips at the given codes in each swap position."""
    table = []
    for swap, first in ((0, normal_first), (1, swapped_first)):
        for code in range(CODES):
            corrected = int(code >= first) if rising else int(code < first)
            table.append(corrected ^ swap)
    return table


# impedance from V/I

def test_impedance_known_answer():
    assert zq_measure.impedance(0.9, 0.01875) == pytest.approx(48.0, rel=1e-9)
    assert zq_measure.impedance(0.855, 0.855 / 52) == pytest.approx(52.0, rel=1e-9)


def test_impedance_same_sign_both_negative():
    assert zq_measure.impedance(-0.9, -0.01875) == pytest.approx(48.0, rel=1e-9)


@pytest.mark.parametrize("volts, amps", [(0.9, -0.01875), (-0.9, 0.01875), (0.9, 0.0), (0.0, 0.01)])
def test_impedance_reversed_or_zero_fails(volts, amps):
    with pytest.raises(ValueError):
        zq_measure.impedance(volts, amps)


@pytest.mark.parametrize("volts, amps", [(math.nan, 0.01), (0.9, math.inf), ("0.9", 0.01), (0.9, None), (True, 0.01)])
def test_impedance_garbled_fails(volts, amps):
    with pytest.raises(ValueError):
        zq_measure.impedance(volts, amps)


# crossing code from a table

def test_boundary_known_answer_pullup():
    table = table_from(24, 24)
    assert zq_measure.boundary(table, 0, rising=True) == 23.5
    assert zq_measure.boundary(table, 1, rising=True) == 23.5


def test_boundary_undoes_the_swap():
    table = table_from(30, 26)
    assert table[30] == 1 and table[64 + 30] == 0
    assert zq_measure.boundary(table, 0, rising=True) == 29.5
    assert zq_measure.boundary(table, 1, rising=True) == 25.5


def test_boundary_pulldown_falls():
    table = table_from(40, 36, rising=False)
    assert zq_measure.boundary(table, 0, rising=False) == 39.5
    assert zq_measure.boundary(table, 1, rising=False) == 35.5


def test_boundary_wrong_direction_lands_elsewhere():
    table = table_from(10, 10)
    assert zq_measure.boundary(table, 0, rising=True) == 9.5
    assert zq_measure.boundary(table, 0, rising=False) == 53.5


def test_boundary_on_the_rails():
    assert zq_measure.boundary(table_from(64, 64), 0, rising=True) == 63.5
    assert zq_measure.boundary(table_from(0, 0), 0, rising=True) == -0.5


def test_pair_offset_in_both_orders():
    first = zq_measure.pair_summary(table_from(30, 26), rising=True)
    second = zq_measure.pair_summary(table_from(26, 30), rising=True)
    assert first["mean"] == second["mean"] == 27.5
    assert first["offset_codes"] == 2.0
    assert second["offset_codes"] == -2.0


def test_stray_decision_keeps_majority_place():
    table = table_from(24, 24)
    table[21] = 1
    assert zq_measure.boundary(table, 0, rising=True) == 22.5


@pytest.mark.parametrize("table", [[0] * 127, [0] * 129, [0] * 127 + [2], [0] * 127 + [True], [0] * 127 + ["1"]])
def test_garbled_table_fails(table):
    with pytest.raises(ValueError):
        zq_measure.boundary(table, 0, rising=True)


def test_bad_swap_fails():
    with pytest.raises(ValueError):
        zq_measure.corrected(table_from(24, 24), 2)


# interpolation and crossing of per-code values

def test_interpolate_known_answer():
    values = [240.0 - code for code in range(CODES)]
    assert zq_measure.interpolate(values, 23.5) == pytest.approx(216.5)
    assert zq_measure.interpolate(values, -3) == 240.0
    assert zq_measure.interpolate(values, 70) == 177.0


def test_crossing_both_directions():
    falling = [300.0 - 2 * code for code in range(CODES)]
    rising = [2.0 * code for code in range(CODES)]
    assert zq_measure.crossing(falling, 240.0) == pytest.approx(30.0)
    assert zq_measure.crossing(falling, 241.0) == pytest.approx(29.5)
    assert zq_measure.crossing(rising, 41.0) == pytest.approx(20.5)
    assert zq_measure.crossing(rising, 500.0) is None


def test_interpolate_garbled_fails():
    with pytest.raises(ValueError):
        zq_measure.interpolate([1.0] * 63, 3)
    with pytest.raises(ValueError):
        zq_measure.interpolate([1.0] * 63 + [math.nan], 3)


# codes to simulate

def test_search_path_known_answer():
    assert zq_measure.search_path(27) == [32, 16, 24, 28, 26, 27]
    assert zq_measure.search_path(40) == [32, 48, 40, 44, 42, 41]
    assert zq_measure.search_path(0) == [32, 16, 8, 4, 2, 1]


@pytest.mark.parametrize("result", [-1, 64, True, 2.5, "27", None])
def test_search_path_garbled_fails(result):
    with pytest.raises(ValueError):
        zq_measure.search_path(result)


def linear_node(start, slope):
    return [start + slope * code for code in range(CODES)]


def test_window_rising_node():
    node = linear_node(0.648, 0.008)
    assert zq_measure.window(node, [0.9] * CODES, 0.03) == list(range(28, 36))


def test_window_falling_node_and_wider_band():
    node = linear_node(1.152, -0.008)
    assert zq_measure.window(node, [0.9] * CODES, 0.03) == list(range(28, 36))
    assert zq_measure.window(node, [0.9] * CODES, 0.06) == list(range(24, 39))


def test_window_keeps_both_codes_of_a_wide_step():
    node = [0.8] * 20 + [1.0] * 44
    assert zq_measure.window(node, [0.9] * CODES, 0.03) == [19, 20]


def test_window_without_crossing_takes_the_nearest_codes():
    assert zq_measure.window(linear_node(0.2, 0.001), [0.9] * CODES, 0.03) == [62, 63]
    assert zq_measure.window(linear_node(1.5, 0.001), [0.9] * CODES, 0.03) == [0, 1]


@pytest.mark.parametrize("node, reference, band", [([0.9] * 63, [0.9] * CODES, 0.03), ([0.9] * 63 + [math.nan], [0.9] * CODES, 0.03),
                                                   ([0.9] * CODES, [0.9] * CODES, 0.0), ([0.9] * CODES, [0.9] * CODES, -0.03)])
def test_window_garbled_fails(node, reference, band):
    with pytest.raises(ValueError):
        zq_measure.window(node, reference, band)


def test_search_codes_cover_every_path():
    codes = zq_measure.search_codes([26, 27, 28])
    for result in range(25, 30):
        assert set(zq_measure.search_path(result)) <= set(codes)
    assert {26, 27, 28} <= set(codes)
    assert codes == sorted(codes)
    assert 40 not in codes and 0 not in codes and 8 not in codes


def test_search_codes_at_the_rail():
    codes = zq_measure.search_codes([62, 63])
    assert 63 in codes and 61 in codes and 64 not in codes


@pytest.mark.parametrize("codes", [[], [64], [-1], [True]])
def test_search_codes_garbled_fails(codes):
    with pytest.raises(ValueError):
        zq_measure.search_codes(codes)


def test_filled_table_known_answer():
    whole = table_from(30, 27)
    partial = [value if index % CODES in range(25, 33) else None for index, value in enumerate(whole)]
    predicted = [int(code >= 29) for code in range(CODES)]
    assert zq_measure.filled_table(partial, predicted) == whole
    assert zq_measure.boundary(zq_measure.filled_table(partial, predicted), 1, rising=True) == 26.5


def test_filled_table_keeps_simulated_entries():
    partial = [None] * (2 * CODES)
    partial[5] = 1
    partial[CODES + 5] = 1
    table = zq_measure.filled_table(partial, [0] * CODES)
    assert table[5] == 1 and table[CODES + 5] == 1
    assert table[6] == 0 and table[CODES + 6] == 1


@pytest.mark.parametrize("partial, predicted", [([None] * 127, [0] * CODES), ([None] * 128, [0] * 63),
                                                ([None] * 128, [2] * CODES), ([None] * 127 + [3], [0] * CODES)])
def test_filled_table_garbled_fails(partial, predicted):
    with pytest.raises(ValueError):
        zq_measure.filled_table(partial, predicted)


def test_missing_entries():
    text = "zq_search: comparison 1 step=0\nzq_search: missing step=1 swap=0 code=41\n"
    assert zq_measure.missing_entries(text) == [(1, 0, 41)]
    assert zq_measure.missing_entries("zq_search: result done=1\n") == []
    with pytest.raises(ValueError):
        zq_measure.missing_entries("zq_search: missing step=1 swap=0 code=64\n")


# node sweep and pad impedance logs

def sweep_log(codes=range(CODES)):
    return "".join(f"sweep {code} {0.65 + 0.007 * code:.6g} {0.649 + 0.007 * code:.6g} 1.79 0.9\n" for code in codes)


def test_read_sweep_known_answer():
    nodes = zq.read_sweep("Circuit: zq\n" + sweep_log())
    assert nodes["zq_core"][10] == pytest.approx(0.72)
    assert nodes["zq_pad"][10] == pytest.approx(0.719)
    assert nodes["xzq.ref"] == [0.9] * CODES
    assert zq.predicted(nodes, 0)[:37] == [0] * 36 + [1]
    assert zq.predicted({"xzq.inner": nodes["zq_core"][::-1], "xzq.ref": nodes["xzq.ref"]}, 1)[27:29] == [1, 0]


@pytest.mark.parametrize("log", [sweep_log(range(63)), sweep_log() + sweep_log(range(1)), sweep_log().replace("sweep 5 0.685", "sweep 5 nan0")])
def test_read_sweep_missing_or_garbled_fails(log):
    with pytest.raises(zq.BenchError):
        zq.read_sweep(log)


def impedance_log(drv=0.9, pulldown=0.01875, odt=0.9, odt_amps=0.9 / 50, supply=1.8, extra=""):
    return (f"pulldown_amps {pulldown:g}\npad_drv {drv:g}\nsupply {supply:g}\n"
            f"odt_amps {odt_amps:g}\npad_odt {odt:g}\n{extra}")


def test_pad_impedance_known_answer(tmp_path, monkeypatch):
    settings = {"folder": tmp_path, "vdd": 1.8, "header": "h", "cells": "c"}
    monkeypatch.setattr(zq, "run_spice", lambda folder, name, text: impedance_log())
    assert zq.pad_impedance(settings, "c", 27, 27) == pytest.approx((48.0, 50.0))
    monkeypatch.setattr(zq, "run_spice", lambda folder, name, text: impedance_log(odt=1.0, odt_amps=0.8 / 40))
    assert zq.pad_impedance(settings, "c", 27, 27) == pytest.approx((48.0, 40.0))


@pytest.mark.parametrize("log", [impedance_log().replace("odt_amps", "odt_ampere"), impedance_log(extra="pad_drv 0.8\n"),
                                 impedance_log(pulldown=-0.01875), impedance_log().replace("supply 1.8", "supply x")])
def test_pad_impedance_missing_or_garbled_fails(tmp_path, monkeypatch, log):
    settings = {"folder": tmp_path, "vdd": 1.8, "header": "h", "cells": "c"}
    monkeypatch.setattr(zq, "run_spice", lambda folder, name, text: log)
    with pytest.raises(zq.BenchError):
        zq.pad_impedance(settings, "c", 27, 27)


def test_impedance_deck_switches_modes():
    deck = zq.impedance_deck({"vdd": 1.8, "header": "h", "cells": "c"}, "c", 27, 8)
    control = deck[deck.index(".control"):]
    assert control.count("\nop\n") == 2
    assert control.index("pulldown_amps") < control.index("alter vdrive dc = 0") < control.index("odt_amps")
    assert "xpre vss drive odt vss vss vss high vss vss high high vss high high vss high" in deck


# engine log

def test_engine_result_known_answer():
    text = "zq_search: comparison 1 step=0 swap=0\nzq_search: result done=1 fail=0 pu_code=27 pd_code=37 comparisons=24 cycles=386\n"
    assert zq_measure.engine_result(text) == {"done": 1, "fail": 0, "pu_code": 27, "pd_code": 37, "comparisons": 24, "cycles": 386}


@pytest.mark.parametrize("text", ["", "zq_search: result done=1 fail=0 pu_code=27 pd_code=x comparisons=24 cycles=386\n",
                                  "zq_search: result done=1 fail=0 pu_code=27 pd_code=37 comparisons=24 cycles=386\n" * 2,
                                  "zq_search: result done=1 fail=0 pu_code=99 pd_code=37 comparisons=24 cycles=386\n"])
def test_engine_result_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        zq_measure.engine_result(text)


def test_pullup_code():
    assert zq_measure.pullup_code("zq_search: pullup_done pu_code=27\n") == 27
    assert zq_measure.pullup_code("nothing\n") is None
    with pytest.raises(ValueError):
        zq_measure.pullup_code("zq_search: pullup_done pu_code=27\nzq_search: pullup_done pu_code=28\n")


# table file of the transient

def write_table(path, decisions, vdd=1.8):
    lines = ["time v(decision) v(zq_core) v(zq_pad) v(xzq.inner) v(xzq.ref)"]
    for slot, level in enumerate(decisions):
        for time in (slot * zq.SLOT, slot * zq.SLOT + zq.SLOT * 0.999):
            lines.append(f"{time:.12g} {level * vdd:.6g} 0.9 0.9 0.9 0.9")
    path.write_text("\n".join(lines) + "\n")


def test_read_table_known_answer(tmp_path):
    write_table(tmp_path / "table.txt", [1, 0, 0, 1])
    decisions, sample = zq.read_table(tmp_path / "table.txt", 1.8, 4)
    assert decisions == [1, 0, 0, 1]
    assert sample["zq_core"][2] == pytest.approx(0.9)


def test_read_table_mid_rail_decision_is_reported(tmp_path, capsys):
    write_table(tmp_path / "table.txt", [1, 0.45, 0, 1])
    decisions, _ = zq.read_table(tmp_path / "table.txt", 1.8, 4)
    assert decisions == [1, 0, 0, 1]
    assert "1 decisions sit between the rails" in capsys.readouterr().out


def test_read_table_short_run_fails(tmp_path):
    write_table(tmp_path / "table.txt", [1, 0, 0, 1])
    with pytest.raises(zq.BenchError):
        zq.read_table(tmp_path / "table.txt", 1.8, 6)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(zq.BenchError):
        zq.read_table(tmp_path / "absent.txt", 1.8, 4)


# the engine closed on a table

def run_search(folder, pullup, pulldown=None):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the ZQ search")
    return zq.run_engine(folder, pullup, pulldown)


def test_search_ends_between_the_two_crossings(tmp_path):
    pullup = table_from(30, 27)
    log = run_search(tmp_path, pullup)
    assert zq_measure.pullup_code(log) == 28
    log = run_search(tmp_path, pullup, table_from(40, 37, rising=False))
    result = zq_measure.engine_result(log)
    assert (result["pu_code"], result["pd_code"], result["fail"]) == (28, 38, 0)


def test_search_offset_of_either_sign(tmp_path):
    first = zq_measure.engine_result(run_search(tmp_path, table_from(32, 25), table_from(41, 36, rising=False)))
    second = zq_measure.engine_result(run_search(tmp_path, table_from(25, 32), table_from(36, 41, rising=False)))
    assert first["pu_code"] == second["pu_code"] == 28
    assert first["pd_code"] == second["pd_code"] == 38


def test_search_tie_weak_pullup_strong_pulldown(tmp_path):
    result = zq_measure.engine_result(run_search(tmp_path, table_from(28, 28), table_from(38, 38, rising=False)))
    assert (result["pu_code"], result["pd_code"], result["fail"]) == (27, 38, 0)
    result = zq_measure.engine_result(run_search(tmp_path, table_from(30, 26), table_from(40, 36, rising=False)))
    assert (result["pu_code"], result["pd_code"]) == (27, 38)


def test_search_on_a_rail_fails(tmp_path):
    result = zq_measure.engine_result(run_search(tmp_path, table_from(64, 64), table_from(40, 40, rising=False)))
    assert result["fail"] == 1


def test_search_on_a_partial_table(tmp_path):
    codes = set(zq_measure.search_codes(range(26, 31)))
    pullup = [value if index % CODES in codes else None for index, value in enumerate(table_from(30, 27))]
    log = run_search(tmp_path, pullup)
    assert zq_measure.missing_entries(log) == []
    assert zq_measure.pullup_code(log) == 28


def test_search_reports_a_missing_entry(tmp_path):
    pullup = [None if index % CODES == 16 else value for index, value in enumerate(table_from(30, 27))]
    assert zq_measure.missing_entries(run_search(tmp_path, pullup)) == [(0, 0, 16)]


def fake_tabulate(whole, calls):
    def tabulate(settings, cells, step, codes, pu_code=0, part=0):
        calls.append(sorted(codes))
        entries = {swap * CODES + code: whole[swap * CODES + code] for code in codes for swap in (0, 1)}
        settled = {"zq_core": {code: 0.9 for code in codes}}
        return entries, settled
    return tabulate


def sweep_nodes(crossing):
    return {"zq_core": [0.9 + 0.007 * (code - crossing) for code in range(CODES)], "zq_pad": [0.9] * CODES,
            "xzq.inner": [0.9] * CODES, "xzq.ref": [0.9] * CODES}


def test_search_step_one_pass_when_the_window_holds_the_crossing(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the ZQ search")
    calls = []
    monkeypatch.setattr(zq, "tabulate", fake_tabulate(table_from(30, 27), calls))
    table, _, log, count = zq.search_step({"folder": tmp_path}, "cells", 0, sweep_nodes(28.6))
    assert len(calls) == 1 and count == len(calls[0]) < 24
    assert zq_measure.pullup_code(log) == 28
    assert table[10] is None and table[30] == 1


def test_search_step_widens_when_the_crossing_is_outside(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the ZQ search")
    calls = []
    monkeypatch.setattr(zq, "tabulate", fake_tabulate(table_from(30, 27), calls))
    table, _, log, count = zq.search_step({"folder": tmp_path}, "cells", 0, sweep_nodes(50.4))
    assert len(calls) == 2 and count == CODES
    assert not set(calls[0]) & set(calls[1])
    assert zq_measure.pullup_code(log) == 28
    assert None not in table


def test_search_without_table_fails(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the ZQ search")
    zq.run_engine(tmp_path, table_from(30, 30))
    done = subprocess.run(["vvp", "-n", str(tmp_path / "zq_search.vvp")], capture_output=True, text=True)
    assert done.returncode != 0


# replica enable

def exponential(tau, start=20.0, step=0.9, end=420.0, points=2101):
    times = [end * index / (points - 1) for index in range(points)]
    return times, [(-step if time < start else -step * math.exp(-(time - start) / tau)) for time in times]


def test_settling_time_known_answer():
    times, values = exponential(5.0)
    settle = zq_measure.settling_time(times, values, 20.0, 0.25e-3)
    assert settle == pytest.approx(5.0 * math.log(0.9 / 0.25e-3), abs=0.3)
    times, values = exponential(10.0)
    assert zq_measure.settling_time(times, values, 20.0, 0.25e-3) == pytest.approx(10.0 * math.log(3600), abs=0.3)


def test_settling_time_either_sign_and_a_ring():
    times, values = exponential(5.0)
    rising = zq_measure.settling_time(times, [-value for value in values], 20.0, 0.25e-3)
    assert rising == pytest.approx(zq_measure.settling_time(times, values, 20.0, 0.25e-3))

    # A late excursion sets the figure, not the first entry into the band
    ringing = [value + (0.01 if 100.0 <= time < 120.0 else 0.0) for time, value in zip(times, values)]
    assert zq_measure.settling_time(times, ringing, 20.0, 0.25e-3) == pytest.approx(100.2, abs=0.3)


def test_settling_time_unsettled_gives_none():
    times, values = exponential(200.0)
    assert zq_measure.settling_time(times, values, 20.0, 0.25e-3) is None


@pytest.mark.parametrize("times, values, start, tolerance", [
    ([0, 1, 2], [0, 1], 0.5, 0.1), ([0, 2, 1], [0, 1, 1], 0.5, 0.1), ([0, 1, 2], [0, float("nan"), 1], 0.5, 0.1),
    ([0, 1, 2], [0, 1, 1], 3.0, 0.1), ([0, 1, 2], [0, 1, 1], 0.5, 0.0), ([0, 1, 2], [0, "x", 1], 0.5, 0.1)])
def test_settling_time_garbled_fails(times, values, start, tolerance):
    with pytest.raises(ValueError):
        zq_measure.settling_time(times, values, start, tolerance)


def write_enable(path, tau_ns=5.0, on_amps=3.8e-3, off_amps=2e-9, end=None):
    end = zq.ENABLE_AT + zq.ENABLE_RECORD if end is None else end
    lines = ["time " + " ".join(zq.ENABLE_PROBES)]
    for index in range(2001):
        time = end * index / 2000
        if time < zq.ENABLE_AT:
            comp_p, comp_n, amps = 0.0, 1.8, off_amps
        else:
            fade = math.exp(-(time - zq.ENABLE_AT) / (tau_ns * 1e-9))
            comp_p, comp_n, amps = 0.9 - 0.9 * fade, 0.9 + 0.9 * fade, on_amps
        lines.append(f"{time:.12g} {comp_p:.9g} {comp_n:.9g} {-amps:.9g}")
    path.write_text("\n".join(lines) + "\n")


def test_enable_figures_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(zq, "run_spice", lambda folder, name, text: write_enable(folder / f"{name}.txt"))
    figures = zq.enable_figures({"folder": tmp_path, "vdd": 1.8, "header": "h", "cells": "c"}, "c")
    assert figures["replica_on_ma"] == pytest.approx(3.8)
    assert figures["replica_off_ua"] == pytest.approx(0.002)
    assert figures["enable_settle_ns"] == pytest.approx(5.0 * math.log(1.8 / 0.25e-3), abs=0.4)
    assert figures["enable_margin_ns"] == pytest.approx(128.0 - figures["enable_settle_ns"])


def test_enable_figures_slow_settling_is_a_figure(tmp_path, monkeypatch):
    settings = {"folder": tmp_path, "vdd": 1.8, "header": "h", "cells": "c"}
    monkeypatch.setattr(zq, "run_spice", lambda folder, name, text: write_enable(folder / f"{name}.txt", tau_ns=20.0))
    figures = zq.enable_figures(settings, "c")
    assert figures["enable_settle_ns"] == pytest.approx(20.0 * math.log(1.8 / 0.25e-3), abs=1.0)
    assert -55 < figures["enable_margin_ns"] < -45

    # Never settled within the run: the whole record is the figure, past the first strobe
    monkeypatch.setattr(zq, "run_spice", lambda folder, name, text: write_enable(folder / f"{name}.txt", tau_ns=60.0))
    figures = zq.enable_figures(settings, "c")
    assert figures["enable_settle_ns"] == pytest.approx(1e9 * zq.ENABLE_RECORD)
    assert figures["enable_margin_ns"] < 0


def test_enable_figures_short_or_missing_run_fails(tmp_path, monkeypatch):
    settings = {"folder": tmp_path, "vdd": 1.8, "header": "h", "cells": "c"}
    monkeypatch.setattr(zq, "run_spice", lambda folder, name, text: write_enable(folder / f"{name}.txt", end=200e-9))
    with pytest.raises(zq.BenchError):
        zq.enable_figures(settings, "c")
    monkeypatch.setattr(zq, "run_spice", lambda folder, name, text: None)
    with pytest.raises(zq.BenchError):
        zq.enable_figures(settings, "c", name="absent")


def test_decks_tie_en_after_strobe():
    settings = {"vdd": 1.8, "header": "h", "cells": "c"}
    for deck in (zq.sweep_deck(settings, "c", 0, 32), zq.table_deck(settings, "c", 0, [27, 27], [32, 32], [0, 1], "t.txt"),
                 zq.enable_deck(settings, "c", "e.txt")):
        assert " step swap strobe en decision vdd vss zq_replica" in deck
    assert "ven en_source 0 dc 1.8" in zq.sweep_deck(settings, "c", 0, 32)
    enable = zq.enable_deck(settings, "c", "e.txt")
    assert f"ven en_source 0 pwl(0 0 {zq.ENABLE_AT:g} 0 " in enable and "vstep step_source 0 dc 0" in enable
    assert "vpu5 pu5_source 0 dc 1.8" in enable and "vpu4 pu4_source 0 dc 0" in enable
    assert ".ic v(xzq.held)=0 v(xzq.held_b)=1.8" in enable
