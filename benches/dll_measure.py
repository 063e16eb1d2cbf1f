"""DLL tap measurements"""

import math

import numpy as np

PERIOD = 1e-9

# Phase of each tap edge: rising edges of the taps, and the complements' rising edges as the taps' falling edges
PHASES = {
    0: ("ckd0", "rise"),
    45: ("ckd225", "fall"),
    90: ("ckd90", "rise"),
    135: ("ckd315", "fall"),
    180: ("ckd0", "fall"),
    225: ("ckd225", "rise"),
    270: ("ckd90", "fall"),
    315: ("ckd315", "rise"),
}

# Tap order along the line, each stage inverting
STAGES = ("ckd0", "ckd225", "ckd90", "ckd315")


def _trace(t, v, name):
    """Checked float arrays of one waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"{name}: need two equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError(f"{name}: values must be finite and time must rise")
    return t, v


def crossings(t, v, level, direction, name="wave"):
    """Times at which v crosses level in one direction ("rise" or "fall"), linearly interpolated."""
    t, v = _trace(t, v, name)
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    above = v >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def tap_edges(waves, level, start, taps=STAGES):
    """Rising and falling edges after start of every tap, from a dict of "time" and tap waveforms."""
    if "time" not in waves:
        raise ValueError("waveforms hold no time axis")
    edges = {}
    for tap in taps:
        if tap not in waves:
            raise ValueError(f"waveform of {tap} is missing")
        for direction in ("rise", "fall"):
            times = crossings(waves["time"], waves[tap], level, direction, tap)
            edges[tap, direction] = times[times >= start]
    return edges


def _nearest(times, target, period, name):
    """The edge nearest target, which must lie within a quarter period of it."""
    if len(times) == 0:
        raise ValueError(f"{name}: no edges")
    index = int(np.argmin(np.abs(times - target)))
    if abs(times[index] - target) > period / 4:
        raise ValueError(f"{name}: no edge within a quarter period of {target * 1e9:.4f} ns")
    return times[index]


def phase_errors(edges, period=PERIOD, cycles=None):
    """Error in degrees of each of the eight phases against CKD0's rising edge and k x 45 degrees.

    Each phase's edge is the one nearest the reference edge plus its nominal delay, averaged over every
    reference edge whose whole period of edges is present (or the last cycles of them).
    """
    if not period > 0:
        raise ValueError("period must be positive")
    for phase, (tap, direction) in PHASES.items():
        if (tap, direction) not in edges:
            raise ValueError(f"edges of {tap} ({direction}) for {phase} degrees are missing")
    if not all(len(edges[key]) for key in PHASES.values()):
        raise ValueError("a tap has no edges")
    last = min(float(np.max(edges[key])) for key in PHASES.values())
    references = np.asarray(edges["ckd0", "rise"], dtype=float)
    references = references[references + period <= last]
    if cycles is not None:
        references = references[-int(cycles):]
    if len(references) == 0:
        raise ValueError("no whole period of edges to measure")

    # average each phase's offset from its nominal place
    errors = {}
    for phase, (tap, direction) in PHASES.items():
        times = np.asarray(edges[tap, direction], dtype=float)
        offsets = [_nearest(times, reference + period * phase / 360, period, f"{tap} {direction}") - reference - period * phase / 360
                   for reference in references]
        errors[phase] = float(np.mean(offsets)) * 360 / period
    return errors


def worst(errors):
    """The phase whose error has the largest magnitude, and that magnitude."""
    if not errors:
        raise ValueError("no phase errors")
    for phase, value in errors.items():
        if not math.isfinite(value):
            raise ValueError(f"phase {phase} has no finite error")
    phase = max(errors, key=lambda key: abs(errors[key]))
    return phase, abs(errors[phase])


def stage_delay(edges, period=PERIOD):
    """Mean stage delay over the three tap-to-tap stages, both edges, in seconds."""
    delays = []
    for first, second in zip(STAGES[:-1], STAGES[1:]):
        for direction, opposite in (("rise", "fall"), ("fall", "rise")):
            starts = np.asarray(edges[first, direction], dtype=float)
            ends = np.asarray(edges[second, opposite], dtype=float)
            if len(starts) == 0 or len(ends) == 0:
                raise ValueError(f"no edges from {first} to {second}")
            for start in starts:
                later = ends[(ends > start) & (ends < start + period / 2)]
                if len(later):
                    delays.append(later[0] - start)
    if not delays:
        raise ValueError("no stage delay found")
    return float(np.mean(delays))


def duty_error(rising, falling, period=PERIOD):
    """High time minus half a period, averaged over every whole high pulse, in seconds."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    highs = []
    for start in rising:
        later = falling[(falling > start) & (falling < start + period)]
        if len(later):
            highs.append(later[0] - start)
    if not highs:
        raise ValueError("no whole high pulse")
    return float(np.mean(highs)) - period / 2


def _mean_span(starts, ends, period):
    """Mean time from each start to the first end after it, within a period."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    spans = [ends[(ends > start) & (ends < start + period)][0] - start for start in starts
             if np.any((ends > start) & (ends < start + period))]
    if not spans:
        raise ValueError("no span between the edges")
    return float(np.mean(spans))


def effective_stage(edges, period=PERIOD):
    """Stage delay that the phase detector balances, (tau1 + 2 tau2 + tau3) / 4, from both edges of the four taps.

    The reference mixer is high while CKD0 and CKD90 differ and the late mixer while CKD225 and CKD315 differ, and the
    two high times add up to a period at lock.
    """
    for key in (("ckd0", "rise"), ("ckd0", "fall"), ("ckd90", "rise"), ("ckd90", "fall"),
                ("ckd225", "rise"), ("ckd225", "fall"), ("ckd315", "rise"), ("ckd315", "fall")):
        if key not in edges:
            raise ValueError(f"edges of {key[0]} ({key[1]}) are missing")
    reference = _mean_span(edges["ckd0", "rise"], edges["ckd90", "rise"], period) + _mean_span(edges["ckd0", "fall"], edges["ckd90", "fall"], period)
    late = _mean_span(edges["ckd225", "rise"], edges["ckd315", "rise"], period) + _mean_span(edges["ckd225", "fall"], edges["ckd315", "fall"], period)
    return (reference + late) / 8


def window_mean(t, v, start, end):
    """Time average of v from start to end, which must lie within the trace."""
    t, v = _trace(t, v, "wave")
    if not start < end or start < t[0] or end > t[-1]:
        raise ValueError(f"window {start * 1e9:.4f} to {end * 1e9:.4f} ns lies outside the trace")
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))
