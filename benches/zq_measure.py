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


def search_path(result):
    """Trial codes that the successive approximation tries on its way to a result, top bit first."""
    if isinstance(result, bool) or not isinstance(result, numbers.Integral) or not 0 <= result < CODES:
        raise ValueError(f"a search result is a code from 0 to {CODES - 1}, not {result!r}")
    return [(result >> (bit + 1) << (bit + 1)) | (1 << bit) for bit in range(5, -1, -1)]


def window(node, reference, band):
    """Codes whose compared node lies within band of the reference, and the codes on both sides of each crossing.

    A node that never comes within the band gives the two codes nearest the reference, so the
    window is never empty and always holds the codes where the decision can change.
    """
    node = [_real("node voltage", value) for value in node]
    reference = [_real("reference voltage", value) for value in reference]
    band = _real("band", band)
    if len(node) != CODES or len(reference) != CODES:
        raise ValueError(f"need {CODES} node and reference voltages, not {len(node)} and {len(reference)}")
    if band <= 0:
        raise ValueError(f"band must be positive, not {band}")
    difference = [volts - ref for volts, ref in zip(node, reference)]
    codes = {code for code in range(CODES) if abs(difference[code]) <= band}
    for code in range(CODES - 1):
        if (difference[code] > 0) != (difference[code + 1] > 0):
            codes |= {code, code + 1}
    if not codes:
        nearest = min(range(CODES), key=lambda code: abs(difference[code]))
        codes = {nearest, min(nearest + 1, CODES - 1), max(nearest - 1, 0)}
    return sorted(codes)


def search_codes(codes):
    """The window's codes and every code that the search can try on its way to a result in or next to the window."""
    codes = sorted(set(codes))
    if not codes or any(isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES for code in codes):
        raise ValueError(f"window codes must be codes from 0 to {CODES - 1}, not {codes!r}")
    results = range(max(codes[0] - 1, 0), min(codes[-1] + 1, CODES - 1) + 1)
    visited = set(codes)
    for result in results:
        visited |= set(search_path(result))
    return sorted(visited)


def filled_table(partial, predicted):
    """Whole raw table from a partial one, each missing entry taken from the predicted corrected decision.

    partial holds 0, 1 or None at index swap * 64 + code; predicted holds the offset-free corrected
    decision of each code. The fill is used only for the figures' boundaries, away from the crossing.
    """
    partial = list(partial)
    predicted = list(predicted)
    if len(partial) != ENTRIES or len(predicted) != CODES:
        raise ValueError(f"need {ENTRIES} table entries and {CODES} predictions, not {len(partial)} and {len(predicted)}")
    table = []
    for index, value in enumerate(partial):
        swap, code = divmod(index, CODES)
        if value is None:
            guess = predicted[code]
            if isinstance(guess, bool) or guess not in (0, 1):
                raise ValueError(f"prediction {code} is {guess!r}, not 0 or 1")
            value = guess ^ swap
        table.append(value)
    return decision_table(table)


def missing_entries(text):
    """Table entries that the harness asked for and did not find, as (step, swap, code)."""
    found = re.findall(r"(?m)^zq_search: missing step=(\d) swap=(\d) code=(\d+)\s*$", text)
    entries = [tuple(map(int, entry)) for entry in found]
    for step, swap, code in entries:
        if step > 1 or swap > 1 or code >= CODES:
            raise ValueError(f"missing entry out of range: step {step} swap {swap} code {code}")
    return entries


def settling_time(times, values, start, tolerance, tail=0.2):
    """Time from start until values stay within tolerance of their last value, or None if the run ends unsettled.

    A record whose last tail share (after start) still moves by more than the tolerance has no
    settled value to measure against, so it gives None.
    """
    times = [_real("time", value) for value in times]
    values = [_real("value", value) for value in values]
    start, tolerance, tail = _real("start", start), _real("tolerance", tolerance), _real("tail", tail)
    if len(times) != len(values) or len(times) < 2:
        raise ValueError(f"need as many values as times, at least two, not {len(values)} and {len(times)}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times must rise")
    if tolerance <= 0 or not 0 < tail < 1:
        raise ValueError(f"tolerance must be positive and tail between 0 and 1, not {tolerance} and {tail}")
    if not times[0] <= start < times[-1]:
        raise ValueError(f"start {start} lies outside the record {times[0]} to {times[-1]}")
    final = values[-1]
    steady = start + (1 - tail) * (times[-1] - start)
    if any(abs(value - final) > tolerance for time, value in zip(times, values) if time >= steady):
        return None
    settled = start
    for index, (time, value) in enumerate(zip(times, values)):
        if time > start and abs(value - final) > tolerance:
            settled = times[min(index + 1, len(times) - 1)]
    return settled - start
