# ----------------------------------------------------------------------------
# measure.py : figures from simulated waveforms
# ----------------------------------------------------------------------------

import math

import numpy as np
from scipy.integrate import trapezoid

from moiret import MeasureError

SETTLE_BAND = 0.10
SQRT2 = math.sqrt(2.0)


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, has shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds nan or inf")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is {number}")
    return number


def _time(t):
    t = _vector(t, "time")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not in order")
    return t


def _same_length(t, values, name):
    values = _vector(values, name)
    if values.size != t.size:
        raise MeasureError(f"{name} has {values.size} points, time has {t.size}")
    return values


def _inside(t, when, name):
    when = _scalar(when, name)
    if not t[0] <= when <= t[-1]:
        raise MeasureError(f"{name} = {when:g} is outside the waveform ({t[0]:g} to {t[-1]:g})")
    return when


def _clip(t, v, start, stop):
    """Samples from start to stop, with interpolated end points."""
    keep = (t > start) & (t < stop)
    times = np.concatenate(([start], t[keep], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[keep], [np.interp(stop, t, v)]))
    return times, values


# ----------------------------------------------------------------------------
# Time-domain figures
# ----------------------------------------------------------------------------

def crossing(t, v, level, edge, after=0.0):
    """Time of the first crossing of level in direction edge at or after `after`."""
    t = _time(t)
    v = _same_length(t, v, "signal")
    level = _scalar(level, "level")
    after = _scalar(after, "after")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if after > t[-1]:
        raise MeasureError(f"after = {after:g} is past the end of the waveform ({t[-1]:g})")

    start = max(after, t[0])
    times, values = _clip(t, v, start, t[-1])
    if edge == "rise":
        hits = np.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        hits = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    if hits.size == 0:
        raise MeasureError(f"no {edge} through {level:g} at or after {start:g}")

    i = hits[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(times[i] + fraction * (times[i + 1] - times[i]))


def access_time(t, clk, bits, vdd, edge_time, expected, window_end):
    """Clock rise (50%) to the last Q bit settling within 10% of vdd of its expected level.

    A bit that is already inside its band at the clock edge and never leaves it counts
    as settled at the edge.
    """
    t = _time(t)
    clk = _same_length(t, clk, "clk")
    vdd = _scalar(vdd, "vdd")
    window_end = _scalar(window_end, "window_end")
    bits = _bit_rows(t, bits)
    expected = _bit_list(expected, len(bits), "expected")

    start = crossing(t, clk, 0.5 * vdd, "rise", after=edge_time)
    if not start < window_end <= t[-1]:
        raise MeasureError(f"window_end = {window_end:g} must lie after the clock edge "
                           f"({start:g}) and within the waveform ({t[-1]:g})")

    band = SETTLE_BAND * vdd
    settled = start
    for index, (row, bit) in enumerate(zip(bits, expected)):
        target = bit * vdd
        times, values = _clip(t, row, start, window_end)
        outside = np.nonzero(np.abs(values - target) > band)[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if last == values.size - 1:
            raise MeasureError(f"bit {index} is at {values[-1]:.3f} V at {window_end:g}, "
                               f"not within {band:.3f} V of {target:.3f} V")
        edge = target + band if values[last] > target else target - band
        fraction = (edge - values[last]) / (values[last + 1] - values[last])
        settled = max(settled, times[last] + fraction * (times[last + 1] - times[last]))
    return float(settled - start)


def bit_errors(t, bits, vdd, sample_times, expected_words):
    """Count of bits on the wrong side of vdd/2 at the sample times."""
    t = _time(t)
    vdd = _scalar(vdd, "vdd")
    bits = _bit_rows(t, bits)
    sample_times = [_inside(t, when, "sample time") for when in sample_times]
    if not sample_times:
        raise MeasureError("no sample times")
    if len(expected_words) != len(sample_times):
        raise MeasureError(f"{len(expected_words)} expected words for "
                           f"{len(sample_times)} sample times")

    errors = 0
    for when, word in zip(sample_times, expected_words):
        word = _bit_list(word, len(bits), "expected word")
        for row, bit in zip(bits, word):
            read = 1 if np.interp(when, t, row) > 0.5 * vdd else 0
            errors += read != bit
    return errors


def droop(t, bl, blb, at):
    """Signed bitline differential v(bl) - v(blb) at time `at`."""
    t = _time(t)
    bl = _same_length(t, bl, "bl")
    blb = _same_length(t, blb, "blb")
    at = _inside(t, at, "at")
    return float(np.interp(at, t, bl - blb))


def bitline_droop(t, line, start, stop):
    """Largest fall of a bitline below its level at start, from start to stop.

    With start just before the word line rises, the level at start is the
    precharge level. A line that never falls below it gives 0.
    """
    t = _time(t)
    line = _same_length(t, line, "bitline")
    start = _inside(t, start, "start")
    stop = _inside(t, stop, "stop")
    if stop <= start:
        raise MeasureError(f"stop = {stop:g} must come after start = {start:g}")

    _, values = _clip(t, line, start, stop)
    return max(float(values[0] - np.min(values)), 0.0)


def energy(t, i_source, vdd, t0, t1):
    """Joules delivered by a supply whose ngspice branch current is i_source."""
    t = _time(t)
    i_source = _same_length(t, i_source, "supply current")
    vdd = _scalar(vdd, "vdd")
    t0 = _inside(t, t0, "t0")
    t1 = _inside(t, t1, "t1")
    if t1 <= t0:
        raise MeasureError(f"t1 = {t1:g} must come after t0 = {t0:g}")

    # ngspice counts current into the positive terminal, so a delivering source is negative
    times, current = _clip(t, i_source, t0, t1)
    charge = float(trapezoid(current, times))
    return -vdd * charge


def _bit_rows(t, bits):
    try:
        rows = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("bits are not a numeric array of rows") from None
    if rows.ndim != 2 or rows.shape[0] == 0:
        raise MeasureError(f"bits must be a 2-D array, one row per bit, has shape {rows.shape}")
    return [_same_length(t, row, f"bit {index}") for index, row in enumerate(rows)]


def _bit_list(values, count, name):
    values = list(values)
    if len(values) != count:
        raise MeasureError(f"{name} has {len(values)} bits, there are {count} bit waveforms")
    if any(value not in (0, 1) for value in values):
        raise MeasureError(f"{name} must hold only 0 and 1: {values}")
    return [int(value) for value in values]


# ----------------------------------------------------------------------------
# Read static noise margin
# ----------------------------------------------------------------------------

def read_snm(vin_a, vout_a, vin_b, vout_b):
    """Read SNM of a butterfly as (snm, lobe1, lobe2), in the unit of the inputs.

    Curve A is QB against swept Q and curve B is Q against swept QB. Both are drawn in
    the (Q, QB) plane and turned by 45 degrees, so the side of the largest square in a
    lobe is the widest gap between the curves along the diagonal, divided by sqrt(2).
    lobe1 is the lobe that holds Q low and QB high, lobe2 the one that holds Q high.
    A lobe that does not exist (monostable cell) gives 0.
    """
    q_a = _vector(vin_a, "vin_a")
    qb_a = _same_length(q_a, vout_a, "vout_a")
    qb_b = _vector(vin_b, "vin_b")
    q_b = _same_length(qb_b, vout_b, "vout_b")

    # rotate: u runs along the (1, -1) diagonal, v along (1, 1)
    u_a, v_a = _rotate(q_a, qb_a, "curve A")
    u_b, v_b = _rotate(q_b, qb_b, "curve B")

    low = max(u_a[0], u_b[0])
    high = min(u_a[-1], u_b[-1])
    if not low < high:
        raise MeasureError("the two curves do not overlap along the diagonal")

    # both curves are piecewise linear in u, so the widest gap sits at a breakpoint
    grid = np.unique(np.concatenate((u_a, u_b, [low, high])))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u_a, v_a) - np.interp(grid, u_b, v_b)

    # curve A lies outside curve B in the Q-low lobe
    lobe1 = max(float(np.max(gap)), 0.0) / SQRT2
    lobe2 = max(float(np.max(-gap)), 0.0) / SQRT2
    return min(lobe1, lobe2), lobe1, lobe2


def _rotate(q, qb, name):
    u = (q - qb) / SQRT2
    v = (q + qb) / SQRT2
    step = np.diff(u)
    if np.all(step < 0):
        return u[::-1], v[::-1]
    if not np.all(step > 0):
        raise MeasureError(f"{name} is not a falling transfer curve swept in one direction")
    return u, v


# ----------------------------------------------------------------------------
# Corner and sample reduction
# ----------------------------------------------------------------------------

def worst(values, mode):
    """Largest ("max") or smallest ("min") of a non-empty sequence."""
    if mode not in ("max", "min"):
        raise MeasureError(f"mode must be 'max' or 'min', not {mode!r}")
    array = _vector(values, "values", minimum=1)
    return float(np.max(array) if mode == "max" else np.min(array))
