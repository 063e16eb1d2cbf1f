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


def detector_routes():
    lib = gdstk.Library("test", unit=1e-6, precision=1e-9)
    routes = {}
    dll.phase_detector(lib, routes)
    return routes


def span(places):
    xs = [place[0] for place in places]
    return max(xs) - min(xs)


def test_detector_sides_route_alike():
    routes = detector_routes()
    names = ["a_t", "a_c", "b_t", "b_c", "mix", "drive0", "drive3", "t_mid_a", "c_mid_b"]
    for name in names:
        ref = [places for net, places in routes.items() if dll.base(net) == name and "ref" in net]
        late = [places for net, places in routes.items() if dll.base(net) == name and "late" in net]
        assert len(ref) == len(late) > 0
        assert sorted(map(len, ref)) == sorted(map(len, late))
        assert sorted(map(span, ref)) == pytest.approx(sorted(map(span, late)), rel=0.2)
    print(f"{len(names)} track kinds with equal pins and spans within 20 % on both sides")


def test_no_track_runs_beside_its_complement():
    for tap in ("a", "b"):
        assert abs(dll.DET_SLOT[f"{tap}_t"] - dll.DET_SLOT[f"{tap}_c"]) > 1


def neighbours(slot, among):
    return {name for name, other in dll.DET_SLOT.items() if abs(other - slot) == 1 and name in among}


def test_sense_tracks_lie_between_shields():
    for net in ("sense_p", "sense_n"):
        assert neighbours(dll.DET_SLOT[net], dll.LONG_SLOTS) <= set(dll.SHIELDS)
        assert len(neighbours(dll.DET_SLOT[net], dll.LONG_SLOTS)) == 2
    print("sense_p and sense_n each run between two shields")


def test_comparator_pairs_share_their_neighbours():
    for first, second in (("node_n", "node_p"), ("decide_n", "decide_p")):
        around_first = neighbours(dll.DET_SLOT[first], dll.LOGIC_SLOTS) - {second}
        around_second = neighbours(dll.DET_SLOT[second], dll.LOGIC_SLOTS) - {first}
        assert around_first == around_second == set()
    print("node and decide pairs see only each other or empty slots")


def test_neighbour_check_sees_a_track_beside_sense():
    slot = dll.DET_SLOT["sense_p"]
    assert "shield_sense_lo" in neighbours(slot, dll.LONG_SLOTS)
    assert "swap" not in neighbours(slot, dll.LONG_SLOTS)
    assert "swap" in neighbours(dll.DET_SLOT["swap_b"], dll.LONG_SLOTS)


def test_sense_capacitors_match():
    lib = gdstk.Library("test", unit=1e-6, precision=1e-9)
    cell = dll.phase_detector(lib)
    plates = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == dll.CAPM]
    sizes = sorted(round(abs(polygon.area()), 2) for polygon in plates)
    assert len(sizes) == 4
    assert sizes[0] == sizes[1] == dll.SENSE_CAP ** 2
    assert sizes[2] == sizes[3] == 17.0 ** 2
    print(f"two sense plates of {sizes[0]} um2 and two filter plates of {sizes[2]} um2")


def test_shared_slots_hold_no_touching_tracks():
    routes = detector_routes()
    assert dll.clashes(routes, dll.det_track) == []
    heights = {}
    for net in routes:
        heights.setdefault(dll.det_track(dll.base(net)), set()).add(dll.base(net))
    shared = [names for names in heights.values() if len(names) > 1]
    assert shared
    print(f"{len(shared)} slots shared by mixer and latch tracks, none touching")


def test_clash_check_catches_overlap_in_both_orders():
    track = {"tail": 8.0, "mix": 8.0, "vdd": 20.0}.get
    apart = {"tail": [(0.0, 1.0), (5.0, 1.0)], "mix": [(10.0, 1.0), (20.0, 1.0)]}
    assert dll.clashes(apart, track) == []
    touching = {"tail": [(0.0, 1.0), (10.5, 1.0)], "mix": [(10.0, 1.0), (20.0, 1.0)]}
    assert dll.clashes(touching, track) == [("tail", "mix")]
    swapped = {"mix": touching["mix"], "tail": touching["tail"]}
    assert dll.clashes(swapped, track) == [("mix", "tail")]
    other_height = {"tail": [(0.0, 1.0), (10.5, 1.0)], "vdd": [(10.0, 1.0), (20.0, 1.0)]}
    assert dll.clashes(other_height, track) == []


def test_clash_check_refuses_an_unknown_net():
    with pytest.raises(KeyError):
        dll.clashes({"nowhere": [(0.0, 1.0)]}, dll.det_track)
