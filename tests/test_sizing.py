"""Sizing table measurements"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizing import tables  # noqa: E402

VDD = 1.8


def square_law(threshold=0.5, gain=200e-6, step=0.02):
    vgs = np.arange(0, VDD + step / 2, step)
    overdrive = np.clip(vgs - threshold, 0, None)
    current = 0.5 * gain * overdrive**2 + 1e-15
    gm = gain * overdrive
    return vgs, current, gm


def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


# gm/ID

def test_square_law_gives_two_over_overdrive():
    vgs, current, gm = square_law()
    gds = gm / 20 + 1e-12
    cgg = np.full_like(vgs, 2e-15)
    table = tables.gmid_table(vgs, current, gm, gds, cgg, width=2.0)
    strong = vgs > 0.7
    overdrive = vgs[strong] - 0.5
    assert np.allclose(table["gm_over_id"][strong], 2 / overdrive, rtol=1e-6)
    assert np.allclose(table["id_per_um"], current / 2)
    assert np.allclose(table["gm_over_gds"][strong], 20, rtol=1e-3)
    assert np.allclose(table["ft"], gm / (2 * math.pi * 2e-15))


def test_pmos_signs_become_magnitudes():
    vgs, current, gm = square_law()
    table = tables.gmid_table(-vgs, -current, gm, gm / 10 + 1e-12, np.full_like(vgs, 1e-15), vdsat=-vgs)
    assert np.all(table["id_per_um"] > 0)
    assert np.all(table["vdsat"] >= 0)


def test_operating_point_at_one_gm_over_id():
    vgs, current, gm = square_law()
    table = tables.gmid_table(vgs, current, gm, gm / 10 + 1e-12, np.full_like(vgs, 1e-15))
    point = tables.gmid_point(table, 10)
    assert point["vgs"] == pytest.approx(0.7, abs=2e-3)
    assert point["id_per_um"] == pytest.approx(0.5 * 200e-6 * 0.2**2, rel=0.02)


def test_swapped_gm_and_gds_are_refused():
    vgs, current, gm = square_law()
    gds = gm / 20 + 1e-12
    with pytest.raises(ValueError):
        tables.gmid_table(vgs, current, gds, gm, np.full_like(vgs, 1e-15))


@pytest.mark.parametrize("fault", ["short", "nan", "descending", "no current"])
def test_broken_sweeps_are_refused(fault):
    vgs, current, gm = square_law()
    gds = gm / 20 + 1e-12
    cgg = np.full_like(vgs, 1e-15)
    if fault == "short":
        current = current[:-3]
    elif fault == "nan":
        gm = gm.copy()
        gm[40] = np.nan
    elif fault == "descending":
        vgs = vgs[::-1].copy()
    else:
        current = np.zeros_like(current)
    with pytest.raises(ValueError):
        tables.gmid_table(vgs, current, gm, gds, cgg)


# Edges and delays

def test_ramp_midpoint_and_slew():
    time = np.linspace(0, 1e-9, 1001)
    wave = ramp(time, 200e-12, 500e-12, 0, VDD)
    middle, slew = tables.edge(time, wave, VDD, 1)
    assert middle == pytest.approx(350e-12, abs=1e-15)
    assert slew == pytest.approx(180e-12, abs=1e-15)


def test_inverting_delay_picks_the_right_edges():
    time = np.linspace(0, 4e-9, 4001)

    # Input pulse with one slow and one fast edge, output inverted with its own edges
    vin = ramp(time, 100e-12, 200e-12, 0, VDD) - ramp(time, 2000e-12, 2020e-12, 0, VDD)
    vout = VDD - ramp(time, 300e-12, 700e-12, 0, VDD) + ramp(time, 2100e-12, 2200e-12, 0, VDD)

    fall, fall_slew = tables.stage_delay(time, vin, vout, VDD, 1, -1)
    rise, rise_slew = tables.stage_delay(time, vin, vout, VDD, -1, 1)
    assert fall == pytest.approx(500e-12 - 150e-12, abs=1e-14)
    assert fall_slew == pytest.approx(240e-12, abs=1e-14)
    assert rise == pytest.approx(2150e-12 - 2010e-12, abs=1e-14)
    assert rise_slew == pytest.approx(60e-12, abs=1e-14)


def test_output_starting_before_the_input_midpoint():
    time = np.linspace(0, 1e-9, 2001)
    vin = ramp(time, 100e-12, 300e-12, 0, VDD)
    vout = VDD - ramp(time, 150e-12, 350e-12, 0, VDD)
    delay, slew = tables.stage_delay(time, vin, vout, VDD, 1, -1)
    assert delay == pytest.approx(50e-12, abs=1e-14)
    assert slew == pytest.approx(120e-12, abs=1e-14)


def test_incomplete_edge_is_refused():
    time = np.linspace(0, 1e-9, 1001)
    vin = ramp(time, 100e-12, 200e-12, 0, VDD)
    stuck = VDD - ramp(time, 300e-12, 900e-12, 0, 0.5 * VDD)
    with pytest.raises(ValueError):
        tables.stage_delay(time, vin, stuck, VDD, 1, -1)


def test_crossing_rejects_mismatched_vectors():
    with pytest.raises(ValueError):
        tables.crossing(np.arange(5), np.arange(4), 1.0, 1)


def test_log_interpolation_of_an_inverse_law():
    current = np.array([10.0, 20, 40, 80, 160])
    delay = 4000 / current
    assert tables.interpolate_log(current, delay, 125) == pytest.approx(32, rel=1e-9)
    assert math.isnan(tables.interpolate_log(current, delay, 10))


# Simulator output files

def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_columns_by_name(tmp_path):
    path = write(tmp_path / "run.txt", " time v(a) @m.x1.m1[gm]\n 0 0.1 1e-3\n 1e-12 0.2 2e-3\n 2e-12 0.3 3e-3\n")
    data = tables.read_wrdata(path, ["a", "@m.x1.m1[gm]"])
    assert np.allclose(data["scale"], [0, 1e-12, 2e-12])
    assert np.allclose(data["a"], [0.1, 0.2, 0.3])
    assert np.allclose(data["@m.x1.m1[gm]"], [1e-3, 2e-3, 3e-3])


def test_missing_output_file_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_missing_vector_is_refused(tmp_path):
    path = write(tmp_path / "run.txt", " time v(a)\n 0 0.1\n 1 0.2\n 2 0.3\n")
    with pytest.raises(KeyError):
        tables.read_wrdata(path, ["b"])


@pytest.mark.parametrize("body", ["", " 0 0.1\n 1 x\n 2 0.3\n", " 0 0.1\n 1 0.2 0.5\n 2 0.3\n", " 0 0.1\n 1 nan\n 2 0.3\n"])
def test_garbled_output_is_refused(tmp_path, body):
    path = write(tmp_path / "run.txt", " time v(a)\n" + body)
    with pytest.raises(ValueError):
        tables.read_wrdata(path, ["a"])


# Generated decks

@pytest.mark.parametrize("builder", [tables.gmid_deck, tables.logic_deck, tables.starved_deck])
def test_every_transistor_carries_its_junctions(builder):
    lines = [line for line in builder("slow").splitlines() if line.startswith("x") and "sky130_fd_pr__" in line]
    assert lines
    for line in lines:
        for parameter in ("ad=", "as=", "pd=", "ps="):
            assert parameter in line, line


def test_decks_use_the_corner_supply():
    assert "vsupply vdd 0 1.71" in tables.logic_deck("slow")
    assert "vsupply vdd 0 1.89" in tables.starved_deck("fast")
    assert "dc vg 0 1.8 " in tables.gmid_deck("typical")
