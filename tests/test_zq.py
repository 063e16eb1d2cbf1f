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


def test_search_on_a_rail_fails(tmp_path):
    result = zq_measure.engine_result(run_search(tmp_path, table_from(64, 64), table_from(40, 40, rising=False)))
    assert result["fail"] == 1


def test_search_without_table_fails(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the ZQ search")
    zq.run_engine(tmp_path, table_from(30, 30))
    done = subprocess.run(["vvp", "-n", str(tmp_path / "zq_search.vvp")], capture_output=True, text=True)
    assert done.returncode != 0
