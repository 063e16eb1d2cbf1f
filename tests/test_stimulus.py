# Bench stimulus helpers

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import stimulus  # noqa: E402

RUNS = ROOT / "build/runs/channel/test_stimulus"

# First 32 bits of the x^7 + x^6 + 1 sequence from the all-ones state (FE 04 18 51 in hex)
PRBS7_START = "11111110000001000001100001010001"


def parse(text):
    """Times and levels of a PWL point list."""
    values = [float(word) for word in text.split()]
    assert len(values) % 2 == 0
    return np.array(values[0::2]), np.array(values[1::2])


def runs(bits):
    """Longest cyclic runs of ones and of zeros."""
    longest = {0: 0, 1: 0}
    doubled = bits + bits
    length = 1
    for previous, bit in zip(doubled, doubled[1:]):
        length = length + 1 if bit == previous else 1
        longest[bit] = max(longest[bit], min(length, len(bits)))
    return longest[1], longest[0]


def test_prbs7_start():
    bits = stimulus.prbs7(32)
    print("first bits", "".join(map(str, bits)))
    assert "".join(map(str, bits)) == PRBS7_START


def test_prbs7_seed_order():
    assert stimulus.prbs7(7, seed=0x40) == [1, 0, 0, 0, 0, 0, 0]
    assert stimulus.prbs7(7, seed=0x01) == [0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("seed", [0x7F, 0x35, 0x01, 0x40])
def test_prbs7_period_and_runs(seed):
    bits = stimulus.prbs7(3 * 127, seed)
    period = bits[:127]
    assert bits[127:254] == period and bits[254:] == period
    windows = {tuple(bits[n:n + 7]) for n in range(127)}
    assert len(windows) == 127
    assert sum(period) == 64
    ones, zeros = runs(period)
    print(f"seed {seed:#04x}: longest runs {ones} ones, {zeros} zeros")
    assert (ones, zeros) == (7, 6)


def test_prbs7_recurrence():
    bits = stimulus.prbs7(200, seed=0x35)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, 200))


@pytest.mark.parametrize("seed", [0, 128, -1, True, "7f", 1.0, None])
def test_prbs7_bad_seed(seed):
    with pytest.raises(ValueError):
        stimulus.prbs7(10, seed)


@pytest.mark.parametrize("count", [-1, 2.5, "10", None])
def test_prbs7_bad_count(count):
    with pytest.raises(ValueError):
        stimulus.prbs7(count)


def test_pwl_edges():
    bits = [0, 1, 1, 0, 1]
    times, levels = parse(stimulus.pwl(bits, 500e-12, 80e-12, 0.2, 1.7, 1e-9))
    expected_times = [0, 1.5e-9, 1.58e-9, 2.5e-9, 2.58e-9, 3e-9, 3.08e-9]
    expected_levels = [0.2, 0.2, 1.7, 1.7, 0.2, 0.2, 1.7]
    print("pwl points", list(zip(times, levels)))
    assert np.allclose(times, expected_times, rtol=0, atol=1e-15)
    assert np.allclose(levels, expected_levels)


def test_pwl_levels_at_bit_centres():
    bits = stimulus.prbs7(40)
    times, levels = parse(stimulus.pwl(bits, 500e-12, 80e-12, 0.0, 1.8, 2e-9))
    centres = 2e-9 + (np.arange(40) + 0.5) * 500e-12
    sampled = np.interp(centres, times, levels)
    assert np.allclose(sampled, 1.8 * np.array(bits))

    # Mid-swing crossings sit edge/2 after each bit boundary
    mids = []
    for k in range(1, 40):
        if bits[k] != bits[k - 1]:
            mids.append(2e-9 + k * 500e-12 + 40e-12)
    for mid in mids:
        assert abs(np.interp(mid, times, levels) - 0.9) < 1e-9


def test_pwl_constant_bits():
    times, levels = parse(stimulus.pwl([1, 1, 1], 500e-12, 80e-12, 0, 1.8))
    assert list(times) == [0.0] and list(levels) == [1.8]


@pytest.mark.parametrize("bits,ui,edge", [
    ([0, 2, 1], 500e-12, 80e-12),
    ([0, "1"], 500e-12, 80e-12),
    ([0, None], 500e-12, 80e-12),
    ([0, 0.5], 500e-12, 80e-12),
    ([], 500e-12, 80e-12),
    ([0, 1], 500e-12, 500e-12),
    ([0, 1], -500e-12, 80e-12),
    ([0, 1], 500e-12, 0),
    ([0, 1], math.nan, 80e-12),
    ([0, 1], "500p", 80e-12),
])
def test_pwl_garbled(bits, ui, edge):
    with pytest.raises(ValueError):
        stimulus.pwl(bits, ui, edge, 0, 1.8)


def test_clock_pwl_edges():
    times, levels = parse(stimulus.clock_pwl(1e-9, 80e-12, 0.1, 1.6, 0.25e-9, 5e-9))
    assert times[0] == 0 and levels[0] == 0.1
    assert np.all(np.diff(times) > 0)

    # Find the mid-swing crossings and their directions
    rising = [t0 + (t1 - t0) / 2 for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:]) if v1 > v0]
    falling = [t0 + (t1 - t0) / 2 for t0, t1, v0, v1 in zip(times, times[1:], levels, levels[1:]) if v1 < v0]
    print("rising", rising, "falling", falling)
    assert np.allclose(rising, 0.25e-9 + 40e-12 + np.arange(5) * 1e-9, atol=1e-15)
    assert np.allclose(falling, 0.75e-9 + 40e-12 + np.arange(5) * 1e-9, atol=1e-15)
    assert times[-1] == pytest.approx(5e-9)


def test_clock_pwl_idle_level():
    times, levels = parse(stimulus.clock_pwl(1e-9, 80e-12, 0.0, 1.8, 0.5e-9, 3e-9, idle=0.9))
    assert list(times[:5]) == pytest.approx([0, 0.34e-9, 0.42e-9, 0.5e-9, 0.58e-9])
    assert list(levels[:5]) == pytest.approx([0.9, 0.9, 0.0, 0.0, 1.8])
    assert np.all(np.diff(times) > 0)
    with pytest.raises(ValueError):
        stimulus.clock_pwl(1e-9, 80e-12, 0.0, 1.8, 0.16e-9, 3e-9, idle=0.9)


@pytest.mark.parametrize("period,edge,start,stop", [
    (1e-9, 500e-12, 0, 5e-9),
    (0, 80e-12, 0, 5e-9),
    (1e-9, 80e-12, 5e-9, 5e-9),
    (1e-9, 80e-12, -1e-9, 5e-9),
    (1e-9, math.inf, 0, 5e-9),
])
def test_clock_pwl_garbled(period, edge, start, stop):
    with pytest.raises(ValueError):
        stimulus.clock_pwl(period, edge, 0, 1.8, start, stop)


def test_pwl_in_ngspice():
    bits = [1] * 4 + stimulus.prbs7(127) + [1] * 4
    text = stimulus.pwl(bits, 500e-12, 80e-12, 0, 1.8, 1e-9)
    centres = [1e-9 + (k + 0.5) * 500e-12 for k in range(len(bits))]
    measures = "\n".join(f"meas tran bit{k} find v(a) at={t:.12g}" for k, t in enumerate(centres))
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "deck.spice").write_text(f"""PWL check
va a 0 pwl({text})
ra a 0 1k
.tran 10p {centres[-1] + 1e-9:.6g}
.control
run
{measures}
.endc
.end
""")
    print("running ngspice on a 135-bit PWL")
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=RUNS, capture_output=True, text=True)
    found = {}
    for line in done.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].startswith("bit") and words[1] == "=":
            found[int(words[0][3:])] = float(words[2])
    assert len(found) == len(bits)
    assert all(abs(found[k] - 1.8 * bit) < 1e-6 for k, bit in enumerate(bits))
