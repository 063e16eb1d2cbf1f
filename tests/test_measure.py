"""Lane measurement tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import measure  # noqa: E402

UI = 500e-12
MID = 0.9


def prbs7(count, seed=0x7F):
    """PRBS7 bits from x^7 + x^6 + 1."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def through_points(values, first_instant=1e-9, ui=UI):
    """Piecewise-linear waveform passing through the values at the bit instants."""
    return first_instant + ui * np.arange(len(values)), np.asarray(values, dtype=float)


def nrz(bits, amplitude, ramp, first_instant=2e-9, ui=UI):
    """NRZ waveform with linear ramps of the given length centred on the bit boundaries, two padding bits each side."""
    times, levels = [], []
    for k, bit in enumerate(np.concatenate([[1, 1], bits, [0, 0]])):
        centre = first_instant + (k - 2) * ui
        level = MID + (amplitude if bit else -amplitude)
        times += [centre - ui / 2 + ramp / 2, centre + ui / 2 - ramp / 2]
        levels += [level, level]
    return np.array(times), np.array(levels)


def with_isi(bits, amplitude, tap, first_instant=2e-9, ui=UI):
    """Waveform through MID + amplitude*s[k] + tap*s[k-1] at the bit instants, s = +-1, two padding bits each side."""
    symbols = 2 * np.concatenate([[1, 1, 1], bits, [0, 0]]) - 1
    values = MID + amplitude * symbols[1:] + tap * symbols[:-1]
    return through_points(values, first_instant - 2 * ui, ui)


def write_wrdata(path, time, vectors, header=None):
    """Columns as ngspice's wrdata prints them, time repeated before each vector."""
    lines = [header] if header else []
    for row in range(len(time)):
        lines.append("".join(f" {time[row]:.8e}  {vector[row]:.8e} " for vector in vectors))
    path.write_text("\n".join(lines) + "\n")


# reading wrdata files

def test_read_columns_repeated_time(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "waves.txt"
    write_wrdata(path, time, [2 * time / 1e-9, -3e-3 + 0 * time])
    waves = measure.read_columns(path, ["dq", "i(vdd)"])
    assert np.allclose(waves["time"], time, rtol=0, atol=1e-20)
    assert waves["dq"][5] == pytest.approx(1.0)
    assert np.all(waves["i(vdd)"] == -3e-3)


def test_read_columns_headers(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    single = tmp_path / "single.txt"
    rows = "\n".join(f"{t:.8e} {t * 1e9:.8e} {-t * 1e9:.8e}" for t in time)
    single.write_text(" time            v(dq)           i(vdd)\n" + rows + "\n")
    waves = measure.read_columns(single, ["time", "v(dq)", "I(vdd)"])
    assert waves["I(vdd)"][-1] == pytest.approx(-1.0)
    assert measure.read_columns(single, ["v(dq)", "i(vdd)"])["v(dq)"][2] == pytest.approx(0.5)
    with pytest.raises(ValueError, match="expected"):
        measure.read_columns(single, ["time", "i(vdd)", "v(dq)"])

    repeated = tmp_path / "repeated.txt"
    write_wrdata(repeated, time, [time * 1e9, 1 + 0 * time], header=" time  v(dq)  time  v(vref)")
    waves = measure.read_columns(repeated, ["v(dq)", "v(vref)"])
    assert waves["v(dq)"][-1] == pytest.approx(1.0) and waves["v(vref)"][0] == 1.0


@pytest.mark.parametrize("text, names, message", [
    ("", ["a"], "empty"),
    ("\n  \n", ["a"], "empty"),
    (" time  v(a)\n", ["a"], "expected"),
    (" time  a\n", ["a"], "no data"),
    ("0 1 0 2\n1e-9 1 1e-9 2\n", ["a"], "columns"),
    ("0 1 0 2\n1e-9 1 1e-9 2\n", ["a", "b", "c"], "columns"),
    ("0 1 0 2\n1e-9 1 1e-9\n", ["a", "b"], None),
    ("0 1 0 2\n1e-9 1.2.3 1e-9 2\n", ["a", "b"], None),
    ("0 1 0 2\n1e-9 # 1e-9 2\n", ["a", "b"], None),
    ("0 1 0 2\n1e-9 nan 1e-9 2\n", ["a", "b"], "non-finite"),
    ("0 1 0 2\n1e-9 1 2e-9 2\n", ["a", "b"], "time axis"),
    ("0 1 0 2\n2e-9 1 2e-9 2\n1e-9 1 1e-9 2\n", ["a", "b"], "backwards"),
    ("0 1\n", ["a", "a"], "distinct"),
    ("0 1\n", ["a", "time"], "time first"),
])
def test_read_columns_garbled(tmp_path, text, names, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_columns(path, names)


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_columns(tmp_path / "absent.txt", ["a"])


# sampling and decisions

def test_sample_interpolates():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert measure.sample(t, v, [0.25e-9, 1.5e-9, 2e-9, 0.0]) == pytest.approx([0.25, 0.0, -1.0, 0.0])


@pytest.mark.parametrize("instant", [-1e-12, 2.001e-9, float("nan")])
def test_sample_outside_raises(instant):
    with pytest.raises(ValueError):
        measure.sample([0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0], [1e-9, instant])


def test_sample_bad_axes_raise():
    with pytest.raises(ValueError):
        measure.sample([0.0, 1e-9], [0.0, 1.0, 2.0], [0.5e-9])
    with pytest.raises(ValueError):
        measure.sample([1e-9, 0.0], [0.0, 1.0], [0.5e-9])


def test_decide():
    assert list(measure.decide([0.2, 1.4, 0.9, 0.91], 0.9)) == [0, 1, 0, 1]
    assert list(measure.decide([1.0, 1.0], np.array([0.8, 1.2]))) == [1, 0]
    with pytest.raises(ValueError):
        measure.decide([0.2, float("nan")], 0.9)


# alignment

def test_align_known_shift_and_flips():
    sent = prbs7(127)
    received = np.concatenate([[1, 1, 0], sent, [1, 1]])
    received[3 + 10] ^= 1
    received[3 + 100] ^= 1
    assert measure.align(sent, received, 8) == (3, 2, 127)


@pytest.mark.parametrize("flips, expected", [([1, 2, 33], (4, 1, 30)), ([1, 32, 33], (1, 1, 30))])
def test_align_prefers_fewest_errors_in_both_orders(flips, expected):
    # a period of three matches at shifts 1 and 4, the flips at 1 and 2 hit shift 1 only and those at 32 and 33 shift 4 only
    sent = np.tile([1, 1, 0], 10)
    received = np.concatenate([[0], np.tile([1, 1, 0], 11)])
    received[flips] ^= 1
    assert measure.align(sent, received, 5) == expected


def test_align_counts_bits_that_never_arrive():
    sent = prbs7(60)
    received = np.concatenate([[0, 1], sent[:-5]])
    assert measure.align(sent, received, 4) == (2, 5, 55)
    assert measure.align(sent, [], 2) == (0, 60, 0)


def test_align_shift_is_bounded():
    sent = prbs7(127)
    received = np.concatenate([np.ones(6, dtype=int), sent])
    shift, errors, compared = measure.align(sent, received, 5)
    assert shift <= 5 and errors > 20 and compared == 127


@pytest.mark.parametrize("sent, received, max_shift", [
    ([0, 1, 2], [0, 1], 1),
    ([0, 1], [[0, 1]], 1),
    ([], [0, 1], 1),
    ([0, 1], [0, 1], -1),
    ([0, 1], [0, 1], 1.5),
])
def test_align_garbled_raises(sent, received, max_shift):
    with pytest.raises(ValueError):
        measure.align(sent, received, max_shift)


def test_words_to_bits():
    assert list(measure.words_to_bits([0b00000001, 0b10000110])) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1]
    assert list(measure.words_to_bits([0b00000001], first="q7")) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert list(measure.words_to_bits([[1, 1, 0, 0, 0, 0, 0, 0]])) == [1, 1, 0, 0, 0, 0, 0, 0]
    assert list(measure.words_to_bits([[1, 1, 0, 0]], width=4, first="q3")) == [0, 0, 1, 1]


def test_words_round_trip_through_align():
    stream = np.concatenate([[1, 1, 1], prbs7(127), np.ones(6, dtype=int)])
    rows = stream.reshape(-1, 8)
    integers = [int(sum(bit << position for position, bit in enumerate(row))) for row in rows]
    assert np.array_equal(measure.words_to_bits(integers), stream)
    assert measure.align(prbs7(127), measure.words_to_bits(rows), 16) == (3, 0, 127)


@pytest.mark.parametrize("words, width, first", [
    ([256], 8, "q0"),
    ([-1], 8, "q0"),
    ([1.5], 8, "q0"),
    ([[0, 1, 0, 1, 0, 1, 0]], 8, "q0"),
    ([[0, 1, 0, 2, 0, 1, 0, 0]], 8, "q0"),
    ([3], 8, "q3"),
])
def test_words_garbled_raise(words, width, first):
    with pytest.raises(ValueError):
        measure.words_to_bits(words, width, first)


# eye height with the DFE tap

@pytest.mark.parametrize("h1, expected", [(0.1, 0.6), (0.0, 0.4), (0.2, 0.4), (-0.1, 0.2)])
def test_eye_height_with_known_isi(h1, expected):
    bits = prbs7(127)
    t, v = with_isi(bits, amplitude=0.3, tap=0.1)
    assert measure.eye_with_h1(t, v, 2e-9, UI, bits, h1) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("values, expected", [
    ([0.0, 0.9, 0.2, 0.7, 0.1], 0.5),
    ([0.0, 0.6, 0.3, 0.95, 0.05], 0.3),
])
def test_eye_height_picks_worst_in_both_orders(values, expected):
    # the first bit is a one at 0 V, which would close the eye if it were counted
    t, v = through_points(values)
    assert measure.eye_with_h1(t, v, 1e-9, UI, [1, 1, 0, 1, 0], 0.0) == pytest.approx(expected)


def test_eye_height_threshold_follows_previous_bit():
    t, v = through_points([0.5, 1.0, 0.5, 0.3, 0.85])
    assert measure.eye_with_h1(t, v, 1e-9, UI, [1, 1, 0, 0, 1], 0.1) == pytest.approx(0.5)
    assert measure.eye_with_h1(t, v, 1e-9, UI, [1, 1, 0, 0, 1], -0.1) == pytest.approx(0.15)


def test_eye_height_closed_is_negative():
    t, v = through_points([0.0, 0.4, 0.6, 0.9, 0.1])
    assert measure.eye_with_h1(t, v, 1e-9, UI, [0, 1, 0, 1, 0], 0.0) == pytest.approx(-0.2)


@pytest.mark.parametrize("bits, first_instant", [
    ([0, 1, 1, 1, 1], 1e-9),
    ([1, 0, 0, 0, 0], 1e-9),
    ([1, 0, 1, 0, 3], 1e-9),
    ([1, 0, 1, 0, 1, 0], 1e-9),
    ([1, 0, 1, 0, 1], 0.9e-9),
])
def test_eye_height_bad_pattern_raises(bits, first_instant):
    t, v = through_points([0.0, 0.4, 0.6, 0.9, 0.1])
    with pytest.raises(ValueError):
        measure.eye_with_h1(t, v, first_instant, UI, bits, 0.0)


# eye width

@pytest.mark.parametrize("offset", [0.0, 60e-12, -60e-12])
def test_eye_width_of_ramped_nrz(offset):
    # open where 2 A (1 - 2 (|x| - (UI - ramp) / 2) / ramp) >= level, so the width is UI - ramp level / (2 A)
    bits = prbs7(127)
    t, v = nrz(bits, amplitude=0.2, ramp=200e-12)
    width, best = measure.eye_width(t, v, 2e-9 + offset, UI, bits, 0.0, open_above=0.32)
    assert width == pytest.approx(0.68, abs=1e-3)
    assert best == pytest.approx(2e-9, abs=0.5e-12)


def test_eye_width_follows_the_run_from_an_off_centre_instant():
    bits = prbs7(127)
    t, v = nrz(bits, amplitude=0.2, ramp=200e-12)

    # open from -237.5 to 237.5 ps about the eye centre, found from 150 ps late
    width, best = measure.eye_width(t, v, 2e-9 + 150e-12, UI, bits, 0.0)
    assert width == pytest.approx(475 / 500, abs=1e-3)
    assert best == pytest.approx(2e-9, abs=0.5e-12)

    # closed between the eyes, although open runs lie on both sides
    assert measure.eye_width(t, v, 2e-9 + 250e-12, UI, bits, 0.0) == (0.0, 2e-9 + 250e-12)


@pytest.mark.parametrize("h1, width, centre", [(0.0, 0.625, 31.25e-12), (0.1, 5 / 6, 0.0)])
def test_eye_width_with_known_isi(h1, width, centre):
    # without the tap the right edge sits at 0.375 UI and the left at 0.25 UI, so the eye leans late
    bits = prbs7(127)
    t, v = with_isi(bits, amplitude=0.3, tap=0.1)
    measured, best = measure.eye_width(t, v, 2e-9, UI, bits, h1, open_above=0.1)
    assert measured == pytest.approx(width, abs=1e-3)
    assert best == pytest.approx(2e-9 + centre, abs=0.5e-12)


def test_eye_width_bad_inputs_raise():
    bits = prbs7(127)
    t, v = nrz(bits, amplitude=0.2, ramp=200e-12)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, 2e-9, UI, bits, 0.0, step=0.0)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, 2e-9, UI, bits, 0.0, step=1e-17)
    with pytest.raises(ValueError):
        measure.eye_width(t, v, t[0] + 100e-12, UI, bits, 0.0)


# energy

def test_energy_of_constant_supply():
    t = np.linspace(0, 10e-9, 101)
    delivered = measure.energy(t, np.full_like(t, -2e-3), 1.8, 2e-9, 7e-9)
    assert delivered == pytest.approx(1.8 * 2e-3 * 5e-9, rel=1e-12)
    assert measure.energy(t, np.full_like(t, 2e-3), 1.8, 2e-9, 7e-9) == pytest.approx(-delivered)


def test_energy_with_window_between_samples():
    # power 1.8 V x (1 mA/ns) t is linear, so the trapezoids are exact
    t = np.linspace(0, 10e-9, 11)
    current = -1e6 * t
    expected = 1.8 * 1e6 * ((6.5e-9) ** 2 - (2.5e-9) ** 2) / 2
    assert measure.energy(t, current, np.full_like(t, 1.8), 2.5e-9, 6.5e-9) == pytest.approx(expected, rel=1e-12)
    volts = 1.0 + 1e8 * t
    assert measure.energy(t, np.full_like(t, -1e-3), volts, 0.0, 10e-9) == pytest.approx(1e-3 * (10e-9 + 1e8 * 50e-18))


@pytest.mark.parametrize("start, stop", [(3e-9, 3e-9), (5e-9, 2e-9), (-1e-9, 2e-9), (2e-9, 11e-9)])
def test_energy_bad_window_raises(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.energy(t, -np.ones_like(t), 1.8, start, stop)


def test_energy_sign_from_ngspice(tmp_path):
    # the deck holds 1.8 V across 1 kohm from 1.1 ns on
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to check its current sign"
    deck = ROOT / "tests/cases/supply_resistor.sp"
    subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    waves = measure.read_columns(tmp_path / "supply_resistor.txt", ["v(vdd)", "i(vsupply)"])
    assert np.all(waves["i(vsupply)"][waves["time"] > 1.2e-9] < 0)
    joules = measure.energy(waves["time"], waves["i(vsupply)"], waves["v(vdd)"], 2e-9, 4e-9)
    assert joules == pytest.approx(1.8 ** 2 / 1e3 * 2e-9, rel=1e-4)


def test_energy_by_supply():
    t = np.linspace(0, 10e-9, 11)
    supplies = {"vdd_rx": (t, np.full_like(t, -1e-3), 1.8), "dram": (t, np.full_like(t, -4e-3), 1.8)}
    shared = measure.energy_by_supply(supplies, [(5e-9, 6e-9), (1e-9, 3e-9)])
    assert shared["vdd_rx"] == pytest.approx(1.8e-3 * 3e-9)
    assert shared["dram"] == pytest.approx(7.2e-3 * 3e-9)
    own = measure.energy_by_supply(supplies, {"vdd_rx": [(1e-9, 3e-9)], "dram": [(5e-9, 6e-9)]})
    assert own == pytest.approx({"vdd_rx": 1.8e-3 * 2e-9, "dram": 7.2e-3 * 1e-9})
    with pytest.raises(ValueError, match="overlap"):
        measure.energy_by_supply(supplies, [(1e-9, 3e-9), (2e-9, 4e-9)])
    with pytest.raises(ValueError, match="no window"):
        measure.energy_by_supply(supplies, {"vdd_rx": [(1e-9, 3e-9)]})


# figure lines

def test_figures_format():
    text = measure.figures({"bit_errors": 0, "read_eye_height_mv": 212.3456789, "model_eye_error_pct": -12.5,
                            "read_eye_width_ui": np.float64(-0.25)}, magnitudes={"model_eye_error_pct"})
    assert text.split("\n") == ["bit_errors = 0", "read_eye_height_mv = 212.346",
                                "model_eye_error_pct = 12.5", "read_eye_width_ui = -0.25"]
    assert measure.figures([("count", np.int64(-3))], magnitudes=["count"]) == "count = 3"


@pytest.mark.parametrize("lines", [
    {"energy_pj_per_bit": float("nan")},
    {"energy_pj_per_bit": float("inf")},
    {"bit_errors": "0"},
    {"bit_errors": None},
    {"locked": True},
    {"bad name": 1.0},
    [("a", 1.0), ("a", 2.0)],
    [("a", 1.0, 2.0)],
])
def test_figures_garbled_raise(lines):
    with pytest.raises(ValueError):
        measure.figures(lines)




def test_rising_edges_known_times():
    t = np.linspace(0.2e-9, 3.8e-9, 3601)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * t)
    edges = measure.rising_edges(t, v, 0.9)
    # rising through the midpoint at whole nanoseconds, falling ones ignored
    assert np.allclose(edges, [1e-9, 2e-9, 3e-9], atol=1e-13)
    shifted = measure.rising_edges(t, v, 1.8 * 0.9)
    assert np.all(shifted > edges[0]) and np.allclose(np.diff(shifted), 1e-9, atol=1e-13)


def test_rising_edges_interpolates_between_points():
    edges = measure.rising_edges([0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 2.0, 0.0], 0.5)
    assert edges == pytest.approx([1.25])
    assert len(measure.rising_edges([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], 0.5)) == 0


@pytest.mark.parametrize("t, v", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([1.0, 0.0], [0.0, 1.0]), ([0.0, 1.0], [0.0, float("nan")])])
def test_rising_edges_garbled_raise(t, v):
    with pytest.raises(ValueError):
        measure.rising_edges(t, v, 0.5)


# eye at the real sampling instants

def test_height_at_sees_a_late_odd_clock():
    # 400 ps ramps leave each bit flat for 100 ps and move 1 mV/ps beyond, so odd bits 100 ps late lose 50 mV a side
    bits = prbs7(127)
    t, v = nrz(bits, amplitude=0.2, ramp=400e-12)
    centres = 2e-9 + UI * np.arange(127)
    assert measure.height_at(t, v, centres, bits, 0.0) == pytest.approx(0.4, abs=1e-9)
    skewed = centres + np.where(np.arange(127) % 2 == 1, 100e-12, 0.0)
    assert measure.height_at(t, v, skewed, bits, 0.0) == pytest.approx(0.3, abs=1e-9)

    # spreading the skew over the mean spacing would hide it
    mean_spacing = float(np.mean(np.diff(skewed)))
    assert measure.eye_with_h1(t, v, skewed[0], mean_spacing, bits, 0.0) > 0.35


@pytest.mark.parametrize("late, width", [(0.0, 0.92), (100e-12, 0.72)])
def test_width_at_moves_every_instant_together(late, width):
    # open by 40 mV where every instant lies within 230 ps of its bit centre
    bits = prbs7(127)
    t, v = nrz(bits, amplitude=0.2, ramp=400e-12)
    instants = 2e-9 + UI * np.arange(127) + np.where(np.arange(127) % 2 == 1, late, 0.0)
    measured, centre = measure.width_at(t, v, instants, UI, bits, 0.0, open_above=0.04)
    assert measured == pytest.approx(width, abs=1e-3)
    assert centre == pytest.approx(-late / 2, abs=0.5e-12)


@pytest.mark.parametrize("early", [True, False])
def test_width_at_picks_the_worse_clock_in_both_orders(early):
    # even bits sampled 60 ps early and odd bits 20 ps late, or the reverse: offsets from -170 to 210 ps stay open
    bits = prbs7(127)
    t, v = nrz(bits, amplitude=0.2, ramp=400e-12)
    skew = np.where(np.arange(127) % 2 == 0, -60e-12, 20e-12)
    instants = 2e-9 + UI * np.arange(127) + (skew if early else -skew)
    measured, centre = measure.width_at(t, v, instants, UI, bits, 0.0, open_above=0.04)
    assert measured == pytest.approx(0.76, abs=1e-3)
    assert centre == pytest.approx(20e-12 if early else -20e-12, abs=0.5e-12)


def test_width_at_closed_instant_and_bad_inputs():
    bits = prbs7(127)
    t, v = nrz(bits, amplitude=0.2, ramp=200e-12)
    instants = 2e-9 + UI * np.arange(127)
    assert measure.width_at(t, v, instants + 250e-12, UI, bits, 0.0) == (0.0, 0.0)
    with pytest.raises(ValueError):
        measure.width_at(t, v, instants[:-1], UI, bits, 0.0)
    with pytest.raises(ValueError):
        measure.width_at(t, v, instants[::-1], UI, bits, 0.0)
    with pytest.raises(ValueError):
        measure.height_at(t, v, np.full(127, np.nan), bits, 0.0)


@pytest.mark.parametrize("values, threshold, expected", [
    ([1.0, 0.2, 1.4, 0.5, 1.1], 0.9, 0.1),
    ([1.0, 0.2, 1.4, 0.8, 1.5], 0.9, 0.1),
    ([1.6, 0.2, 1.4, 0.5, 1.1], 0.9, 0.2),
    ([1.6, 0.2, 1.4, 0.5, 0.85], 0.9, -0.05),
])
def test_threshold_margin_picks_worst_side(values, threshold, expected):
    assert measure.threshold_margin(np.array(values), np.array([1, 0, 1, 0, 1]), threshold) == pytest.approx(expected)


def test_window_at_threshold_of_an_offset_eye():
    # 0.9 V +- 0.2 V, flat for 100 ps and 1 mV/ps beyond: against 1.0 V the ones fall through it 150 ps
    # from the centre, so the error-free window is 0.6 UI; against 0.95 V it is 0.8 UI
    bits = prbs7(127)
    t, v = nrz(bits, amplitude=0.2, ramp=400e-12)
    instants = 2e-9 + UI * np.arange(127)
    width, centre = measure.window_at_threshold(t, v, instants, UI, bits, 1.0)
    assert width == pytest.approx(0.6, abs=1e-3)
    assert centre == pytest.approx(0.0, abs=0.5e-12)
    width, _ = measure.window_at_threshold(t, v, instants, UI, bits, 0.95)
    assert width == pytest.approx(0.8, abs=1e-3)
    width, _ = measure.window_at_threshold(t, v, instants, UI, bits, 0.95, margin=0.05)
    assert width == pytest.approx(0.6, abs=1e-3)
    assert measure.window_at_threshold(t, v, instants, UI, bits, 1.2) == (0.0, 0.0)
