"""Read eye from edge responses"""

import numpy as np
from scipy.special import ndtr

UI = 500e-12
GRID = 1e-12
VOLT_BIN = 0.1e-3

# Fade the rise-fall asymmetry out between these times after an edge, because its end value is the run's truncated tail.
ASYMMETRY_FADE = (1.5e-9, 3e-9)


class EdgeResponses:
    """Falling and rising step responses on a 1 ps grid from the launch edge, and the settled levels."""

    def __init__(self, fall, rise, high, low, step=GRID):
        self.fall = np.asarray(fall, dtype=float)
        self.rise = np.asarray(rise, dtype=float)
        if self.fall.ndim != 1 or self.fall.shape != self.rise.shape or self.fall.size < 2 * int(UI / step):
            raise ValueError("edge responses must be two equal one-dimensional arrays at least two UI long")
        if not (np.all(np.isfinite(self.fall)) and np.all(np.isfinite(self.rise))):
            raise ValueError("edge responses must be finite")
        if abs(step - GRID) > 1e-15:
            raise ValueError(f"edge responses must be on a {GRID * 1e12:g} ps grid")
        self.high, self.low = float(high), float(low)
        if not self.high > self.low:
            raise ValueError(f"high level {self.high} V is not above low level {self.low} V")

        # split into the mean step and the faded asymmetry
        times = np.arange(self.rise.size) * GRID
        fade = np.clip((ASYMMETRY_FADE[1] - times) / (ASYMMETRY_FADE[1] - ASYMMETRY_FADE[0]), 0, 1)
        self.mean = (self.rise - self.fall) / 2
        self.asymmetry = (self.rise + self.fall) / 2 * (0.5 - 0.5 * np.cos(np.pi * fade))

    @classmethod
    def from_dict(cls, data):
        for key in ("fall", "rise", "high", "low"):
            if key not in data:
                raise ValueError(f"edge responses lack {key}")
        return cls(data["fall"], data["rise"], data["high"], data["low"], data.get("step_ps", 1.0) * 1e-12)

    def lookup(self, table, times):
        index = np.clip(np.rint(np.asarray(times) / GRID).astype(int), -1, table.size - 1)
        return np.where(index < 0, 0.0, table[np.maximum(index, 0)])

    def step(self, kind, times):
        """A rising or falling step response at any times, zero before the launch and settled after its end."""
        sign = 1.0 if kind == "rise" else -1.0
        return sign * self.lookup(self.mean, times) + self.lookup(self.asymmetry, times)

    def pulse(self, times):
        """Mean one-bit pulse of the rising and falling steps, from the bit's launch."""
        times = np.asarray(times, dtype=float)
        return self.lookup(self.mean, times) - self.lookup(self.mean, times - UI)

    def peak(self):
        """Instant of the pulse's largest value."""
        times = np.arange(0, self.rise.size) * GRID
        return float(times[np.argmax(self.pulse(times))])

    def samples(self, bits, instants, before=1):
        """Waveform of a pattern at instant + k UI for bit k, one row an instant; idle bits before it."""
        instants = np.atleast_1d(np.asarray(instants, dtype=float))
        return self.waveform(bits, instants[:, None] + UI * np.arange(len(bits))[None, :], before)

    def waveform(self, bits, times, before=1):
        """Waveform of a pattern, launched from time 0, at the given times, by superposing edges."""
        bits = np.asarray(bits, dtype=int)
        times = np.asarray(times, dtype=float)
        values = np.full(times.shape, self.high if before else self.high - self.mean[-1])
        previous = np.concatenate([[before], bits[:-1]])
        for k in np.nonzero(bits != previous)[0]:
            values += self.step("rise" if bits[k] else "fall", times - k * UI)
        return values


def corrected(values, bits, h1):
    """Samples after the previous bit's tap, from the second bit on."""
    return values[..., 1:] - np.where(bits[:-1] == 1, h1, -h1)


def height(values, bits, h1):
    """Lowest corrected one minus highest corrected zero."""
    values = corrected(values, bits, h1)
    current = bits[1:]
    return values[..., current == 1].min(axis=-1) - values[..., current == 0].max(axis=-1)


def centre_level(values, bits, h1):
    """Middle of the corrected eye."""
    values = corrected(values, bits, h1)
    current = bits[1:]
    return (values[..., current == 1].min(axis=-1) + values[..., current == 0].max(axis=-1)) / 2


def open_intervals(instants, heights, open_above):
    """Runs of instants where the eye is open by open_above, as (start, end) pairs."""
    is_open = np.asarray(heights) >= open_above
    intervals = []
    index = 0
    while index < is_open.size:
        if is_open[index]:
            end = index
            while end + 1 < is_open.size and is_open[end + 1]:
                end += 1
            intervals.append((float(instants[index]), float(instants[end])))
            index = end + 1
        else:
            index += 1
    return intervals


def widest(intervals):
    if not intervals:
        return None
    return max(intervals, key=lambda pair: pair[1] - pair[0])


class ReadEye:
    """Deterministic PRBS eye with h1, as the transistor lane measures it."""

    def __init__(self, responses, bits):
        self.responses = responses
        self.bits = np.asarray(bits, dtype=int)
        if self.bits.ndim != 1 or self.bits.size < 8 or not np.all((self.bits == 0) | (self.bits == 1)):
            raise ValueError("the pattern must be at least eight bits of 0 and 1")
        if not (np.any(self.bits[1:] == 1) and np.any(self.bits[1:] == 0)):
            raise ValueError("the pattern needs ones and zeros after its first bit")
        self.peak = responses.peak()
        self.scan = self.peak - UI + GRID * np.arange(int(round(2 * UI / GRID)) + 1)
        self._values = responses.samples(self.bits, self.scan)

    def fold(self, instant):
        """An instant moved by whole UI into the scan's middle UI, about the pulse peak."""
        return self.peak - UI / 2 + (np.asarray(instant, dtype=float) - (self.peak - UI / 2)) % UI

    def heights(self, h1):
        return height(self._values, self.bits, h1)

    def height_at(self, instant, h1):
        """Deterministic eye height with h1 at an instant from any bit's launch, folded by whole UI."""
        values = self.responses.samples(self.bits, [float(self.fold(instant))])
        return float(height(values, self.bits, h1)[0])

    def height_each(self, offsets, h1):
        """Deterministic eye height with each bit sampled at its own offset from its launch, as a lane measures it."""
        offsets = np.asarray(offsets, dtype=float)
        if offsets.shape != self.bits.shape or not np.all(np.isfinite(offsets)):
            raise ValueError(f"need {self.bits.size} finite sampling offsets, one a bit")
        mean = float(np.mean(offsets))
        times = offsets + (float(self.fold(mean)) - mean) + UI * np.arange(self.bits.size)
        return float(height(self.responses.waveform(self.bits, times[None, :]), self.bits, h1)[0])

    def level_at(self, instant, h1):
        values = self.responses.samples(self.bits, [float(self.fold(instant))])
        return float(centre_level(values, self.bits, h1)[0])

    def windows(self, h1, open_above=0.05):
        return open_intervals(self.scan, self.heights(h1), open_above)

    def main_window(self, h1, open_above=0.05):
        """The open run around the pulse peak, or the widest one if the peak is closed."""
        intervals = self.windows(h1, open_above)
        for start, end in intervals:
            if start <= self.peak <= end:
                return start, end
        return widest(intervals)

    def first_post_cursor(self, instant):
        return float(self.responses.pulse([float(self.fold(instant)) + UI])[0])


def pick_h1(eye, ladder_step, open_above=0.05, rounds=3):
    """h1 code and sampling instant: h1 from the first post-cursor at the window's centre, to the ladder's step."""
    instant = eye.peak
    code = None
    for _ in range(rounds):
        new_code = max(0, int(round(eye.first_post_cursor(instant) / 2 / ladder_step)))
        window = eye.main_window(new_code * ladder_step, open_above)
        if window is not None:
            instant = (window[0] + window[1]) / 2
        if new_code == code:
            break
        code = new_code
    return code, instant


def isi_pmf(cursors, bin_width=VOLT_BIN):
    """Distribution of the sum of +-c/2 terms with equal odds, on a voltage grid centred on zero."""
    halves = np.abs(np.asarray(cursors, dtype=float)) / 2
    shifts = np.rint(halves / bin_width).astype(int)
    span = int(shifts.sum())
    pmf = np.zeros(2 * span + 1)
    pmf[span] = 1.0
    for shift in shifts:
        if shift == 0:
            continue
        pmf = 0.5 * (np.roll(pmf, shift) + np.roll(pmf, -shift))
    return (np.arange(pmf.size) - span) * bin_width, pmf


def voltage_ber(responses, instants, vref, h1, sigma, offset):
    """Bit error ratio at each instant for the threshold shifted by +offset and -offset, the worse of the two."""
    instants = np.asarray(instants, dtype=float)
    swing = responses.high - responses.low
    ber = np.empty(instants.size)
    length = responses.rise.size * GRID
    for index, instant in enumerate(instants):
        offsets = np.arange(-int(instant // UI) - 1, int((length - instant) // UI) + 2)
        cursors = responses.pulse(instant + offsets * UI)
        main = cursors[offsets == 0][0]
        others = cursors[offsets != 0].copy()
        others[offsets[offsets != 0] == 1] -= 2 * h1
        mid = responses.low + swing / 2
        isi, pmf = isi_pmf(others)
        worst = 0.0
        for shift in (offset, -offset):
            threshold = vref + shift
            one = np.sum(pmf * ndtr((threshold - (mid + main / 2 + isi)) / sigma))
            zero = np.sum(pmf * ndtr(((mid - main / 2 + isi) - threshold) / sigma))
            worst = max(worst, (one + zero) / 2)
        ber[index] = worst
    return ber


def jittered(instants, ber, deterministic, random, phase_error):
    """BER after dual-Dirac and Gaussian jitter, with a static phase error of either sign."""
    step = instants[1] - instants[0]

    def shifted(values, shift):
        return np.interp(instants + shift, instants, values, left=0.5, right=0.5)

    # Gaussian part, taps to eight sigma
    if random > 0:
        taps = np.arange(-int(np.ceil(8 * random / step)), int(np.ceil(8 * random / step)) + 1) * step
        weights = np.exp(-0.5 * (taps / random) ** 2)
        weights /= weights.sum()
        ber = sum(weight * shifted(ber, tap) for tap, weight in zip(taps, weights))
    ber = 0.5 * (shifted(ber, deterministic / 2) + shifted(ber, -deterministic / 2))
    return np.maximum(shifted(ber, phase_error), shifted(ber, -phase_error))


def opening(instants, ber, target, around):
    """Width of the run of instants below the target ratio that holds the given instant, or the widest run."""
    below = ber < target
    intervals = open_intervals(instants, np.where(below, 1.0, 0.0), 0.5)
    chosen = None
    for start, end in intervals:
        if start <= around <= end:
            chosen = (start, end)
    chosen = chosen or widest(intervals)
    if chosen is None:
        return 0.0, None
    return chosen[1] - chosen[0] + (instants[1] - instants[0]), chosen
