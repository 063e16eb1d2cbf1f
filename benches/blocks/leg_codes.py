#!/usr/bin/env python3
"""Leg code bench"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from benches import spicerun  # noqa: E402

DECK = ROOT / "benches/blocks/leg_codes.sp"
TARGET = 240.0
CODES = 64
SPARE = 3
STEP_LIMIT = 3.0
LINEARITY_LIMIT = 10.0
RESISTANCE_SPARE = 5.0
START_CODES = {"pd": 27, "pu": 20}


def read_figures(log):
    """Name and value pairs echoed by the deck."""
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise RuntimeError(f"unparsed figure {name} = {value}") from error
    return figures


def sweep(figures, kind):
    """Resistance of one leg at every code."""
    try:
        return [figures[f"r_{kind}_code{code}"] for code in range(CODES)]
    except KeyError as error:
        raise RuntimeError(f"deck printed no {error.args[0]}") from error


def summary(resistances):
    """Nearest code, its resistance, the end codes and the steps."""
    nearest = min(range(CODES), key=lambda code: abs(resistances[code] - TARGET))

    # take each step as a share of the lower resistance of its pair
    steps = [100 * (resistances[code] - resistances[code + 1]) / resistances[code + 1] for code in range(CODES - 1)]
    return {
        "code": nearest,
        "r_code": resistances[nearest],
        "r_code0": resistances[0],
        "r_code63": resistances[-1],
        "step_max_pct": max(steps),
        "step_max_from_code": steps.index(max(steps)),
        "step_min_pct": min(steps),
        "spare_low": nearest,
        "spare_high": CODES - 1 - nearest,
        "range_low_pct": 100 * (resistances[0] / TARGET - 1),
        "range_high_pct": 100 * (1 - resistances[-1] / TARGET),
    }


def run(corner, codes, folder):
    """Run the deck at one corner with the codes under test."""
    params = [("pd_code", codes["pd"]), ("pu_code", codes["pu"])]
    return read_figures(spicerun.run(DECK, corner, folder, params))


def corner_figures(corner, folder):
    """Sweep both legs, then measure again at the codes nearest 240 ohm."""
    figures = run(corner, START_CODES, folder / f"{corner}_start")
    found = {kind: summary(sweep(figures, kind))["code"] for kind in ("pd", "pu")}
    if found != START_CODES:
        print(f"{corner}: nearest codes pd {found['pd']} pu {found['pu']}, running again at them", flush=True)
        figures = run(corner, found, folder / corner)
    return figures


def report(corner, figures):
    """Print one corner's figures and return the number of failed checks."""
    failures = 0
    lines = []
    for kind in ("pd", "pu"):
        result = summary(sweep(figures, kind))
        for name, value in result.items():
            lines.append((f"{kind}_{corner}_{name}", value))

        # check the margin, the step and monotonicity
        if min(result["spare_low"], result["spare_high"]) < SPARE:
            print(f"FAIL {kind} at {corner}: code {result['code']} has fewer than {SPARE} codes to spare", flush=True)
            failures += 1
        if min(result["range_low_pct"], result["range_high_pct"]) < RESISTANCE_SPARE:
            print(f"FAIL {kind} at {corner}: less than {RESISTANCE_SPARE} % of resistance beyond the code range", flush=True)
            failures += 1
        if result["step_max_pct"] > STEP_LIMIT:
            print(f"FAIL {kind} at {corner}: largest step {result['step_max_pct']:.2f} %", flush=True)
            failures += 1
        if result["step_min_pct"] <= 0:
            print(f"FAIL {kind} at {corner}: resistance does not fall with every code", flush=True)
            failures += 1

    # report the legs at the codes under test
    names = {"r_pd_leg": "r_pd_leg", "r_pu_leg": "r_pu_leg", "r_pd_five": "r_pd_five", "r_pu_five": "r_pu_five",
             "lin_pu_pct_oneu": "lin_pu_leg_pct", "lin_pu_pct_fiveu": "lin_pu_five_pct",
             "i_pd_off_ua": "i_pd_off_ua", "i_pu_off_ua": "i_pu_off_ua",
             "r_rck_leg": "r_rck_leg", "i_rck_off_ua": "i_rck_off_ua"}
    for printed, name in names.items():
        lines.append((f"{name}_{corner}", figures[printed]))
    if abs(figures["r_rck_leg"] / figures["r_pu_leg"] - 1) > 0.005:
        print(f"FAIL rck_term_enable at {corner}: leg at {figures['r_rck_leg']:.1f} ohm against {figures['r_pu_leg']:.1f}", flush=True)
        failures += 1
    if figures["lin_pu_pct_oneu"] > LINEARITY_LIMIT:
        print(f"FAIL pu at {corner}: linearity {figures['lin_pu_pct_oneu']:.2f} %", flush=True)
        failures += 1

    # list the gate charge of each net of leg 0
    for kind in ("pd", "pu"):
        for finger in range(7):
            lines.append((f"cg_{kind}_g{finger}_{corner}_ff", figures[f"cg_{kind}_g{finger}"]))

    for name, value in lines:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Step every leg code at each corner")
    parser.add_argument("--corner", action="append", choices=sorted(spicerun.CORNERS),
                        help="corner to run, repeatable (default typical, slow, fast)")
    parser.add_argument("--dir", default=str(ROOT / "build/runs/leg_codes"), help="run folder")
    arguments = parser.parse_args()
    corners = arguments.corner or ["typical", "slow", "fast"]

    failures = 0
    for corner in corners:
        try:
            figures = corner_figures(corner, Path(arguments.dir))
            failures += report(corner, figures)
        except (RuntimeError, KeyError) as error:
            print(f"leg_codes: {error}", file=sys.stderr)
            return 1
    print(f"leg_codes_failed_checks = {failures}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
