"""Bench stimulus helpers"""

import math
import numbers


def prbs7(count, seed=0x7F):
    """PRBS7 bits of the polynomial x^7 + x^6 + 1, as a list of 0 and 1.

    The first seven bits are the seed, its bit 6 first, and every later bit is
    b[n] = b[n-6] xor b[n-7]. The default seed gives 1111111 0000001 0000011 ...
    """
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 0:
        raise ValueError(f"prbs7 count must be a non-negative integer, not {count!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or not 0 < seed < 128:
        raise ValueError(f"prbs7 seed must be an integer from 1 to 127, not {seed!r}")

    bits = [(seed >> (6 - i)) & 1 for i in range(7)]
    while len(bits) < count:
        bits.append(bits[-6] ^ bits[-7])
    return bits[:count]


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _points(pairs):
    return " ".join(f"{time:.12g} {level:.6g}" for time, level in pairs)


def pwl(bits, ui, edge, low, high, start=0.0):
    """PWL point list for an NRZ bit stream, without the pwl( ) around it.

    Bit k occupies start + k*ui to start + (k+1)*ui. The level of bit 0 holds from time 0, and the
    edge into bit k begins at start + k*ui and ends edge later, so the mid-swing crossing is at
    start + k*ui + edge/2. Only transitions get points.
    """
    ui, edge = _number("ui", ui), _number("edge", edge)
    low, high, start = _number("low", low), _number("high", high), _number("start", start)
    if ui <= 0 or not 0 < edge < ui:
        raise ValueError(f"need 0 < edge < ui, got edge {edge} and ui {ui}")
    if start < 0:
        raise ValueError(f"start must not be negative, got {start}")
    bits = list(bits)
    if not bits:
        raise ValueError("no bits")
    for bit in bits:
        if isinstance(bit, bool) or not isinstance(bit, numbers.Integral) or bit not in (0, 1):
            raise ValueError(f"bits must be 0 or 1, got {bit!r}")

    level = [low, high]
    pairs = [(0.0, level[bits[0]])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            time = start + k * ui
            pairs += [(time, level[bits[k - 1]]), (time + edge, level[bits[k]])]
    return _points(pairs)


def clock_pwl(period, edge, low, high, start, stop, idle=None):
    """PWL point list for a square clock, without the pwl( ) around it.

    The clock rests at idle (low unless given) until start. Rising edges begin at start + n*period and
    falling edges at start + n*period + period/2, each lasting edge, so the high time at mid-swing is
    exactly period/2. Edges that would end after stop are left out.
    """
    period, edge = _number("period", period), _number("edge", edge)
    low, high = _number("low", low), _number("high", high)
    start, stop = _number("start", start), _number("stop", stop)
    idle = low if idle is None else _number("idle", idle)
    if period <= 0 or not 0 < edge < period / 2:
        raise ValueError(f"need 0 < edge < period/2, got edge {edge} and period {period}")
    if start < 0 or stop <= start:
        raise ValueError(f"need 0 <= start < stop, got start {start} and stop {stop}")
    if idle != low and start <= 2 * edge:
        raise ValueError(f"a clock resting away from low needs start beyond two edges, got {start}")

    # Step from the idle level to low over the edge before the first rise.
    pairs = [] if start == 0 else [(0.0, idle)]
    if idle != low:
        pairs += [(start - 2 * edge, idle), (start - edge, low)]
    for n in range(int((stop - start) / period) + 1):
        rise = start + n * period
        fall = rise + period / 2
        if rise + edge > stop:
            break
        pairs += [(rise, low), (rise + edge, high)]
        if fall + edge > stop:
            break
        pairs += [(fall, high), (fall + edge, low)]
    if not pairs or pairs[-1][0] < stop:
        pairs.append((stop, pairs[-1][1] if pairs else low))
    return _points(pairs)
