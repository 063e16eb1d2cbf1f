# Layout script tests

import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import dll  # noqa: E402


def ports(name):
    text = (ROOT / "circuits" / "clock" / f"{name}.spice").read_text()
    match = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    return set(match.group(1).split())


def test_snap_rounds_to_the_grid():
    assert dll.snap(0.1234) == pytest.approx(0.125)
    assert dll.snap(-0.0026) == pytest.approx(-0.005)


def test_row_keeps_pitch_and_stays_inside():
    starts = dll.row_of(0.17, 0.17, 0.06, 2.0)
    assert len(starts) == 6
    steps = [b - a for a, b in zip(starts, starts[1:])]
    assert steps == pytest.approx([0.34] * 5)
    assert starts[0] >= 0.06 and starts[-1] + 0.17 <= 2.0
    left, right = starts[0] - 0.06, 2.0 - starts[-1] - 0.17
    assert abs(left - right) <= dll.GRID + 1e-9


def test_row_on_grid_when_centred_off_grid():
    for start in dll.row_of(0.17, 0.19, 0.013, 1.377):
        assert start / dll.GRID == pytest.approx(round(start / dll.GRID))


def test_row_too_short_still_gives_one_cut():
    assert len(dll.row_of(0.17, 0.17, 0.0, 0.1)) == 1


@pytest.mark.parametrize("draw", [dll.delay_line, dll.bias_dac, dll.phase_detector])
def test_every_port_is_labelled_on_metal(draw):
    lib = gdstk.Library("test", unit=1e-6, precision=1e-9)
    cell = draw(lib)
    metal = {texttype for texttype in dll.LABEL.values()}
    labels = {label.text for label in cell.labels if (label.layer, label.texttype) in metal}
    assert labels == ports(cell.name)
    print(f"{cell.name}: {len(labels)} ports labelled")


def centroids(order):
    stages = sorted(set(order))
    return [sum(i for i, k in enumerate(order) if k == stage) / order.count(stage) for stage in stages]


def test_starving_pairs_share_a_centroid():
    for pair in range(0, len(dll.ORDER), 4):
        first, second = centroids(dll.ORDER[pair:pair + 4])
        assert first == pytest.approx(second)
    print(f"{len(dll.ORDER) // 4} pairs, each about one centroid")


def test_centroid_check_catches_a_split_pair():
    first, second = centroids([0, 0, 1, 1])
    assert abs(first - second) == pytest.approx(2.0)
    first, second = centroids([1, 1, 0, 0])
    assert abs(first - second) == pytest.approx(2.0)


def test_delay_line_taps_share_one_geometry():
    lib = gdstk.Library("test", unit=1e-6, precision=1e-9)
    cell = dll.delay_line(lib)
    taps = [label for label in cell.labels if label.text.startswith("ckd")]
    offsets = {round(label.origin[0] % dll.PITCH, 3) for label in taps}
    heights = {round(label.origin[1], 3) for label in taps}
    assert len(taps) == 5 and len(offsets) == 1 and len(heights) == 1
