"""Leg code measurement tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches/blocks"))

import leg_codes  # noqa: E402


def hyperbolic(total, always_on):
    """Resistance of an ideal binary leg, total ohm-units over always_on plus code units."""
    return [total / (always_on + code) for code in range(leg_codes.CODES)]


def figures_for(down, up, linearity=4.0):
    """Deck figures for two sweeps and the fixed measurements."""
    figures = {f"r_pd_code{code}": value for code, value in enumerate(down)}
    figures.update({f"r_pu_code{code}": value for code, value in enumerate(up)})
    figures.update({"r_pd_leg": 240.0, "r_pu_leg": 240.0, "r_pd_five": 48.0, "r_pu_five": 48.0,
                    "lin_pu_pct_oneu": linearity, "lin_pu_pct_fiveu": linearity,
                    "i_pd_off_ua": 0.1, "i_pu_off_ua": 0.1, "r_rck_leg": 240.0, "i_rck_off_ua": 0.01})
    figures.update({f"cg_{kind}_g{finger}": 5.0 for kind in ("pd", "pu") for finger in range(7)})
    return figures


def test_ideal_leg_summary():
    print("ideal leg of 40 always-on units, 240 ohm at code 20")
    result = leg_codes.summary(hyperbolic(240.0 * 60, 40))
    assert result["code"] == 20
    assert result["r_code"] == pytest.approx(240.0)
    assert result["step_max_pct"] == pytest.approx(100 / 40)
    assert result["step_max_from_code"] == 0
    assert result["step_min_pct"] == pytest.approx(100 / (40 + 62))
    assert result["range_low_pct"] == pytest.approx(100 * (60 / 40 - 1))
    assert result["range_high_pct"] == pytest.approx(100 * (1 - 60 / 103))
    assert (result["spare_low"], result["spare_high"]) == (20, 43)


@pytest.mark.parametrize("first, second", [(10, 50), (50, 10)])
def test_largest_step_found_in_either_order(first, second):
    print(f"a large step at code {first} and a smaller one at code {second}")
    resistances = [400.0 - 2.0 * code for code in range(leg_codes.CODES)]
    for code in range(first + 1, leg_codes.CODES):
        resistances[code] -= 30.0
    for code in range(second + 1, leg_codes.CODES):
        resistances[code] -= 6.0
    result = leg_codes.summary(resistances)
    assert result["step_max_from_code"] == first
    assert result["step_max_pct"] == pytest.approx(100 * 32.0 / resistances[first + 1])


def test_narrow_range_fails():
    print("pull-up with only 2 % of resistance beyond its top code")
    up = [240.0 * 1.4 - code * (240.0 * 0.42 / 63) for code in range(leg_codes.CODES)]
    figures = figures_for(hyperbolic(240.0 * 60, 40), up)
    assert leg_codes.summary(up)["range_high_pct"] == pytest.approx(2.0)
    assert leg_codes.report("typical", figures) >= 1


def test_good_legs_pass_and_swapped_sweep_fails():
    print("good legs pass, the same legs with the sweep reversed fail")
    good = hyperbolic(240.0 * 60, 40)
    assert leg_codes.report("typical", figures_for(good, good)) == 0
    assert leg_codes.report("typical", figures_for(good[::-1], good)) >= 1


def test_nonlinear_pull_up_fails():
    print("pull-up 12 % from linear")
    good = hyperbolic(240.0 * 60, 40)
    assert leg_codes.report("typical", figures_for(good, good, linearity=12.0)) == 1


def test_missing_code_fails():
    print("deck output without code 63")
    figures = figures_for(hyperbolic(240.0 * 60, 40), hyperbolic(240.0 * 60, 40))
    del figures["r_pu_code63"]
    with pytest.raises(RuntimeError):
        leg_codes.sweep(figures, "pu")


def test_garbled_value_fails():
    print("a garbled value stops the bench")
    with pytest.raises(RuntimeError):
        leg_codes.read_figures("r_pd_code0 = 300.0\nr_pd_code1 = 29x.1\n")
