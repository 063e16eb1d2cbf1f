"""Lane measurements"""

import math
import numbers
import re
from pathlib import Path

import numpy as np

from benches import dll_measure

ROOT = Path(__file__).resolve().parent.parent
SCAN_LIMIT = 100000


def read_columns(path, names):
    """Read an ngspice wrdata file into arrays keyed by the given names, plus "time"."""
    names = [names] if isinstance(names, str) else list(names)
    vectors = [name for name in names if name != "time"]
    if not vectors or len(set(vectors)) != len(vectors) or "time" in names[1:]:
        raise ValueError(f"{path}: names must be distinct, hold a vector besides time, and put time first if at all")

    # read the text
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if not lines:
        raise ValueError(f"{path}: empty file")

    # take the layout from the header if wr_vecnames wrote one, else from the names
    header = lines[0].split()
    if header[0].lower() == "time":
        lines = lines[1:]
        if header[1::2] and all(word.lower() == "time" for word in header[0::2]) and len(header) == 2 * len(vectors):
            single_scale, written = False, header[1::2]
        else:
            single_scale, written = True, header[1:]
        if [word.lower() for word in written] != [name.lower() for name in vectors]:
            raise ValueError(f"{path}: file holds {' '.join(written)}, expected {' '.join(vectors)}")
    else:
        single_scale = names[0] == "time"
    columns = len(vectors) + 1 if single_scale else 2 * len(vectors)
    if not lines:
        raise ValueError(f"{path}: no data below the header")

    # Parse with comments off, because a stray '#' would otherwise cut a line short without an error.
    try:
        data = np.loadtxt(lines, comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {columns} for {len(vectors)} vectors")
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.isfinite(data).all(axis=1))[0][0])
        raise ValueError(f"{path}: non-finite entry in data row {row + 1}")

    # check the time axis
    time = data[:, 0]
    if not single_scale:
        for index in range(2, columns, 2):
            if not np.array_equal(data[:, index], time):
                raise ValueError(f"{path}: column {index + 1} is not the time axis")
    if np.any(np.diff(time) < 0):
        row = int(np.nonzero(np.diff(time) < 0)[0][0])
        raise ValueError(f"{path}: time runs backwards at data row {row + 2}")

    result = {"time": time}
    for position, name in enumerate(vectors):
        result[name] = data[:, position + 1] if single_scale else data[:, 2 * position + 1]
    return result


def sample(t, v, instants):
    """Interpolate v linearly at the instants, which must lie inside t."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be one-dimensional, of equal length, with two points or more")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    if not np.all(np.isfinite(instants)):
        raise ValueError("instants must be finite")
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise ValueError(f"instants {instants.min():.4g} to {instants.max():.4g} s fall outside {t[0]:.4g} to {t[-1]:.4g} s")
    return np.interp(instants, t, v)


def rising_edges(t, v, level):
    """Times where v rises through level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("rising_edges needs two equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise ValueError("rising_edges needs finite values and a rising time axis")
    above = v >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def falling_edges(t, v, level):
    """Times where v falls through level, by linear interpolation."""
    return rising_edges(t, -np.asarray(v, dtype=float), -level)


def whole_periods(t, v, level, start, stop, period):
    """Rising edges at the start of every whole period between start and stop."""
    rises = rising_edges(t, v, level)
    rises = rises[(rises >= start) & (rises <= stop - period)]
    if rises.size < 2:
        raise ValueError(f"fewer than two whole periods between {start:.4g} and {stop:.4g} s")
    if np.any(np.abs(np.diff(rises) - period) > period / 4):
        raise ValueError("the clock's period is not the one given")
    return rises


def high_time_error(t, v, level, start, stop, period):
    """Mean high time minus half the period over the whole periods between start and stop, in seconds."""
    rises = whole_periods(t, v, level, start, stop, period)
    falls = falling_edges(t, v, level)
    highs = []
    for rise in rises:
        later = falls[falls > rise]
        if not later.size or later[0] > rise + period:
            raise ValueError(f"no falling edge within a period of {rise:.4g} s")
        highs.append(later[0] - rise)
    return float(np.mean(highs) - period / 2)


def mean_level_error(t, v, vdd, start, stop, period):
    """Duty seen by an averaging detector: the mean level over whole periods as a share of vdd, less one half,
    times the period, in seconds."""
    rises = whole_periods(t, v, vdd / 2, start, stop, period)
    level = dll_measure.window_mean(t, v, rises[0], rises[-1])
    return (level / vdd - 0.5) * period


def stage_delay(t, first, last, level, start, stop, stages):
    """Mean delay a stage from each rising edge of first to the next falling edge of last, over an odd count
    of inverting stages."""
    if stages < 1 or stages % 2 == 0:
        raise ValueError("the stage count between a rising and a falling edge must be odd")
    rises = rising_edges(t, first, level)
    falls = falling_edges(t, last, level)
    delays = [falls[falls > rise][0] - rise for rise in rises[(rises >= start) & (rises <= stop)] if np.any(falls > rise)]
    if not delays:
        raise ValueError("no edge pairs to measure the stage delay")
    return float(np.mean(delays) / stages)


def decide(values, threshold):
    """Bits, 1 where a value lies above the threshold."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("values must be finite")
    return (values > threshold).astype(int)


def as_bits(bits):
    """One-dimensional integer array of zeros and ones."""
    array = np.asarray(bits)
    if array.ndim != 1 or not np.all((array == 0) | (array == 1)):
        raise ValueError("bits must be a sequence of 0 and 1")
    return array.astype(int)


def align(sent, received, max_shift):
    """Shift, errors and bits compared for the best match of received[k + shift] to sent[k].

    A sent bit with no received bit at its place counts as an error and is not counted as compared.
    """
    sent = as_bits(sent)
    received = as_bits(received)
    if sent.size == 0:
        raise ValueError("nothing was sent")
    if int(max_shift) != max_shift or max_shift < 0:
        raise ValueError("max_shift must be a whole number, zero or more")

    # count bits that never arrive as errors, and only arrived bits as compared
    best = None
    for shift in range(int(max_shift) + 1):
        arrived = received[shift:shift + sent.size]
        errors = int(np.count_nonzero(arrived != sent[:arrived.size])) + sent.size - arrived.size
        if best is None or errors < best[1]:
            best = (shift, errors, int(arrived.size))
    return best


def words_to_bits(words, width=8, first="q0"):
    """Bit stream from deserialiser words, given as rows of q bits or as integers with q0 the LSB."""
    array = np.asarray(words)
    if first not in ("q0", f"q{width - 1}"):
        raise ValueError(f"first must be q0 or q{width - 1}")

    # split the words into rows of q0 upwards
    if array.ndim == 2:
        if array.shape[1] != width:
            raise ValueError(f"words have {array.shape[1]} bits, expected {width}")
        rows = as_bits(array.reshape(-1)).reshape(-1, width)
    elif array.ndim == 1:
        if array.size and (not np.all(np.mod(array, 1) == 0) or array.min() < 0 or array.max() >= 2 ** width):
            raise ValueError(f"words must be whole numbers from 0 to {2 ** width - 1}")
        rows = (array.astype(np.int64)[:, None] >> np.arange(width)) & 1
    else:
        raise ValueError("words must be a list of integers or of bit rows")

    # put the oldest bit of each word first
    if first != "q0":
        rows = rows[:, ::-1]
    return rows.reshape(-1).astype(int)


def corrected_samples(values, bits, h1):
    """Samples after the previous bit's tap is taken off, from the second bit on."""
    return values[..., 1:] - np.where(bits[:-1] == 1, h1, -h1)


def height(values, bits, h1):
    """Lowest corrected one minus highest corrected zero, along the last axis."""
    corrected = corrected_samples(values, bits, h1)
    current = bits[1:]
    return corrected[..., current == 1].min(axis=-1) - corrected[..., current == 0].max(axis=-1)


def check_pattern(ui, bits):
    """Bits as an array, after checking the interval and that both values occur."""
    bits = as_bits(bits)
    if not ui > 0:
        raise ValueError("ui must be positive")
    if bits.size < 2 or not (np.any(bits[1:] == 1) and np.any(bits[1:] == 0)):
        raise ValueError("the pattern needs ones and zeros after its first bit")
    return bits


def eye_with_h1(t, v, first_instant, ui, bits, h1):
    """Eye height in volts at the bit instants with the DFE tap h1 applied; negative when closed."""
    bits = check_pattern(ui, bits)
    return height_at(t, v, first_instant + ui * np.arange(bits.size), bits, h1)


def eye_width(t, v, first_instant, ui, bits, h1, open_above=0.05, step=1e-12):
    """Eye width in UI of the open run around first_instant, and the run's centre instant."""
    bits = check_pattern(ui, bits)
    width, offset = width_at(t, v, first_instant + ui * np.arange(bits.size), ui, bits, h1, open_above, step)
    return width, float(first_instant + offset)


def check_instants(instants, bits):
    """Instants as an array, one a bit, finite and rising."""
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size != bits.size:
        raise ValueError(f"{instants.size} instants for {bits.size} bits")
    if not np.all(np.isfinite(instants)) or np.any(np.diff(instants) <= 0):
        raise ValueError("instants must be finite and rising")
    return instants


def height_at(t, v, instants, bits, h1):
    """Eye height in volts at the given instants, one a bit, with h1 applied; negative when closed."""
    bits = as_bits(bits)
    check_pattern(1.0, bits)
    instants = check_instants(instants, bits)
    return float(height(sample(t, v, instants), bits, h1))


def threshold_margin(values, bits, threshold):
    """Worst distance of a bit from a fixed threshold, on its own side; negative when a bit decides wrong."""
    ones = values[..., bits == 1].min(axis=-1) - threshold
    zeros = threshold - values[..., bits == 0].max(axis=-1)
    return np.minimum(ones, zeros)


def open_run(offsets, figures, open_above, step):
    """Width and centre offset of the open run of figures that holds offset zero, edges interpolated."""
    zero = int(np.argmin(np.abs(offsets)))
    is_open = figures >= open_above
    if not is_open[zero]:
        return 0.0, 0.0
    closed = np.nonzero(~is_open)[0]
    below = closed[closed < zero]
    above = closed[closed > zero]
    if below.size:
        index = below[-1]
        left = offsets[index] + (open_above - figures[index]) / (figures[index + 1] - figures[index]) * step
    else:
        left = offsets[0]
    if above.size:
        index = above[0]
        right = offsets[index] - (open_above - figures[index]) / (figures[index - 1] - figures[index]) * step
    else:
        right = offsets[-1]
    return float(right - left), float((left + right) / 2)


def scan(t, v, instants, ui, step, figure):
    """Figure of the samples at every offset common to all instants, over one UI either side."""
    if not ui > 0 or not step > 0 or ui / step > SCAN_LIMIT:
        raise ValueError(f"ui and step must be positive, with at most {SCAN_LIMIT} steps a UI")
    count = int(round(ui / step))
    offsets = np.arange(-count, count + 1) * step
    grid = instants[None, :] + offsets[:, None]
    return offsets, figure(sample(t, v, grid.reshape(-1)).reshape(grid.shape))


def width_at(t, v, instants, ui, bits, h1, open_above=0.05, step=1e-12):
    """Eye width in UI where the h1-corrected eye is open by open_above, moving every instant by one common offset.

    Returns the width and the centre of the open run as an offset from the instants; zero width when
    the instants themselves sample a closed eye.
    """
    bits = as_bits(bits)
    check_pattern(ui, bits)
    instants = check_instants(instants, bits)
    offsets, heights = scan(t, v, instants, ui, step, lambda values: height(values, bits, h1))
    width, centre = open_run(offsets, heights, open_above, step)
    return width / ui, centre


def window_at_threshold(t, v, instants, ui, bits, threshold, margin=0.0, step=1e-12):
    """Width in UI over which every bit decides right against a fixed threshold by margin, moving every instant
    by one common offset, and the window's centre as an offset from the instants."""
    bits = as_bits(bits)
    check_pattern(ui, bits)
    instants = check_instants(instants, bits)
    offsets, margins = scan(t, v, instants, ui, step, lambda values: threshold_margin(values, bits, threshold))
    width, centre = open_run(offsets, margins, margin, step)
    return width / ui, centre


def energy(t, current, volts, start, stop):
    """Energy in joules drawn from a supply between start and stop, from ngspice's source current."""
    # ngspice's i(vsource) flows from + to - through the source, so it is negative while the source delivers power
    if not start < stop:
        raise ValueError("start must come before stop")
    t = np.asarray(t, dtype=float)
    power = np.broadcast_to(np.asarray(volts, dtype=float), t.shape) * -np.asarray(current, dtype=float)

    # integrate over the samples inside the window and its interpolated ends
    ends = sample(t, power, [start, stop])
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    powers = np.concatenate([[ends[0]], power[inside], [ends[1]]])
    return float(np.sum((powers[1:] + powers[:-1]) * np.diff(times)) / 2)


def energy_by_supply(supplies, windows):
    """Energy in joules by supply name, summed over windows shared by all or given per supply."""
    result = {}
    for name, (t, current, volts) in supplies.items():
        if isinstance(windows, dict) and name not in windows:
            raise ValueError(f"{name}: no window given")
        spans = windows[name] if isinstance(windows, dict) else windows
        spans = sorted((float(start), float(stop)) for start, stop in spans)

        # refuse overlapping windows, which would count energy twice
        for (_, stop), (start, _) in zip(spans, spans[1:]):
            if start < stop:
                raise ValueError(f"{name}: windows overlap")
        result[name] = sum(energy(t, current, volts, start, stop) for start, stop in spans)
    return result


def figures(lines, magnitudes=()):
    """Figure lines "name = value" for signoff, as magnitudes for the names given."""
    pairs = list(lines.items()) if isinstance(lines, dict) else list(lines)
    text = []
    seen = set()
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"not a name and value: {pair!r}")
        name, value = pair
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_]\w*", name) or name in seen:
            raise ValueError(f"bad or repeated figure name {name!r}")
        seen.add(name)

        # print numbers only
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name}: {value!r} is not a finite number")
        if name in magnitudes:
            value = abs(value)
        text.append(f"{name} = {int(value)}" if isinstance(value, numbers.Integral) else f"{name} = {float(value):.6g}")
    return "\n".join(text)
