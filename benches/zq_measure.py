"""ZQ measurements"""

import math
import numbers
import re

CODES = 64
ENTRIES = 2 * CODES


def _real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def impedance(volts, amps):
    """Large-signal resistance V/I. Both must be finite and of one sign, so a reversed current fails."""
    volts, amps = _real("voltage", volts), _real("current", amps)
    if volts * amps <= 0:
        raise ValueError(f"voltage {volts} and current {amps} do not give a positive resistance")
    return volts / amps


def decision_table(decisions):
    """Check 128 raw decisions, index swap * 64 + code, and return them as a list of 0 and 1."""
    decisions = list(decisions)
    if len(decisions) != ENTRIES:
        raise ValueError(f"a decision table holds {ENTRIES} entries, not {len(decisions)}")
    for index, value in enumerate(decisions):
        if isinstance(value, bool) or value not in (0, 1):
            raise ValueError(f"decision {index} is {value!r}, not 0 or 1")
    return [int(value) for value in decisions]


def corrected(table, swap):
    """Decisions of one swap position with the swap undone, code 0 first."""
    table = decision_table(table)
    if swap not in (0, 1):
        raise ValueError(f"swap must be 0 or 1, not {swap!r}")
    return [value ^ swap for value in table[swap * CODES:(swap + 1) * CODES]]


def boundary(table, swap, rising):
    """Code where the corrected decision flips, halfway between two codes.

    With rising set, the decision goes from 0 to 1 as the code rises (the pull-up step); otherwise
    from 1 to 0 (the pull-down step). Counting the codes on the low side, rather than taking the
    first flip, puts a boundary with a stray decision near the crossing at its majority place.
    A table that never flips gives -0.5 or 63.5, a boundary on a rail.
    """
    values = corrected(table, swap)
    low_side = values.count(0) if rising else values.count(1)
    return low_side - 0.5


def interpolate(values, code):
    """Value of a per-code list at a real code, linear between codes and clamped at the ends."""
    values = [_real("table value", value) for value in values]
    if len(values) != CODES:
        raise ValueError(f"need {CODES} values, not {len(values)}")
    code = min(max(_real("code", code), 0.0), CODES - 1.0)
    low = min(int(math.floor(code)), CODES - 2)
    share = code - low
    return values[low] + share * (values[low + 1] - values[low])


def crossing(values, target):
    """Real code where a monotonic per-code list crosses the target, or None if it never does."""
    values = [_real("table value", value) for value in values]
    target = _real("target", target)
    if len(values) != CODES:
        raise ValueError(f"need {CODES} values, not {len(values)}")
    for code in range(CODES - 1):
        low, high = values[code] - target, values[code + 1] - target
        if low == 0:
            return float(code)
        if low * high < 0:
            return code + low / (low - high)
    return float(CODES - 1) if values[-1] == target else None


def pair_summary(table, rising):
    """Both boundaries, their mean and the comparator offset in codes."""
    normal = boundary(table, 0, rising)
    swapped = boundary(table, 1, rising)
    return {"normal": normal, "swapped": swapped, "mean": (normal + swapped) / 2, "offset_codes": (normal - swapped) / 2}


def engine_result(text):
    """Codes and status from the harness log. A missing or repeated result line fails."""
    found = re.findall(r"(?m)^zq_search: result done=(\d) fail=(\d) pu_code=(\d+) pd_code=(\d+) comparisons=(\d+) cycles=(\d+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"expected one result line from zq_search, found {len(found)}")
    done, fail, pu_code, pd_code, comparisons, cycles = map(int, found[0])
    if pu_code >= CODES or pd_code >= CODES:
        raise ValueError(f"codes out of range: {pu_code} {pd_code}")
    return {"done": done, "fail": fail, "pu_code": pu_code, "pd_code": pd_code, "comparisons": comparisons, "cycles": cycles}


def pullup_code(text):
    """Pull-up code that the engine carries into its second step, or None if it never got there."""
    found = re.findall(r"(?m)^zq_search: pullup_done pu_code=(\d+)\s*$", text)
    if len(found) > 1:
        raise ValueError("more than one pullup_done line from zq_search")
    return int(found[0]) if found else None
