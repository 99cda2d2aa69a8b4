import math
from pathlib import Path

import numpy as np


# INPUT CHECKS

def _vector(name, values, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, at least {minimum} are needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    return array


def _increasing(name, array):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} does not increase")
    return array


def _waveform(t, v):
    t = _increasing("t", _vector("t", t, 2))
    v = _vector("v", v, 2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} points and v has {v.size}")
    return t, v


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, not {value!r}")
    return int(value)


def _window(periods, recorded):
    if periods is None:
        if recorded < 2:
            raise ValueError(f"{recorded} full periods recorded, at least 2 are needed")
        return recorded
    periods = _count("periods", periods)
    if periods > recorded:
        raise ValueError(f"{periods} periods asked for, {recorded} recorded")
    return periods


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, not {value}")
    return value


# NGSPICE TABLES

def read_table(path, columns):
    """Read a transient written by ngspice wrdata with `columns` vectors.

    Every line holds a time and a value for each vector, and the time columns
    must agree. A line that repeats the time before it is dropped. Returns an array of shape (n, columns + 1) with time in column 0
    and the vectors after it in the order they were written.
    """
    columns = _count("columns", columns)
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if text and not text.endswith("\n"):
        raise ValueError(f"{path}: the last line is cut short")

    rows, numbers = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * columns:
            raise ValueError(f"{path} line {number}: {len(fields)} fields for {columns} vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path} line {number}: not a number in {line.strip()!r}") from None
        numbers.append(number)

    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} data lines, at least 2 are needed")
    table = np.array(rows)
    finite = np.all(np.isfinite(table), axis=1)
    if not np.all(finite):
        raise ValueError(f"{path} line {numbers[np.argmin(finite)]}: NaN or infinity")

    times = table[:, 0::2]
    agree = np.all(times == times[:, :1], axis=1)
    if not np.all(agree):
        raise ValueError(f"{path} line {numbers[np.argmin(agree)]}: the time columns disagree")
    table = np.column_stack([times[:, 0], table[:, 1::2]])

    # ngspice writes the last time point twice when the run ends on a breakpoint, so a repeat is dropped
    step = np.diff(table[:, 0])
    if np.any(step < 0):
        raise ValueError(f"{path} line {numbers[np.argmax(step < 0) + 1]}: time does not increase")
    table = table[np.concatenate(([True], step > 0))]
    if len(table) < 2:
        raise ValueError(f"{path}: fewer than 2 distinct time points")
    return table


# EDGES AND FREQUENCY

def _crossing_index(v, level, edge):
    """Index of the sample before each crossing of level."""
    below = v < level
    if edge == "rise":
        return np.flatnonzero(below[:-1] & ~below[1:])
    if edge == "fall":
        return np.flatnonzero(~below[:-1] & below[1:])
    raise ValueError(f'edge must be "rise" or "fall", not {edge!r}')


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, interpolated linearly between samples."""
    t, v = _waveform(t, v)
    level = float(level)
    index = _crossing_index(v, level, edge)
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def fine_crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, each from a cubic through the two samples either side.

    On 2.5 ps samples of an 8 GHz swing a straight line leaves about 0.6 MHz of noise on one period, and the
    cubic about 0.15 MHz. A crossing without two samples on each side is dropped.
    """
    t, v = _waveform(t, v)
    v = v - float(level)
    index = _crossing_index(v, 0.0, edge)
    index = index[(index >= 1) & (index <= v.size - 3)]
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level} with two samples on each side")

    window = index[:, None] + np.arange(-1, 3)
    scale = t[index + 1] - t[index]
    nodes = (t[window] - t[index][:, None]) / scale[:, None]
    c0, c1, c2, c3 = np.linalg.solve(nodes[:, :, None] ** np.arange(4), v[window][:, :, None])[:, :, 0].T
    position = -v[index] / (v[index + 1] - v[index])
    for _ in range(4):
        value = c0 + position * (c1 + position * (c2 + position * c3))
        slope = c1 + position * (2 * c2 + 3 * position * c3)
        step = np.divide(value, slope, out=np.zeros_like(value), where=slope != 0)
        position = np.clip(position - step, 0.0, 1.0)
    return t[index] + position * scale


def frequency(t, v, level=0.0, periods=None):
    """Frequency (Hz) over the last `periods` periods between rising crossings.

    With periods=None every full period is used, and at least two are needed.
    """
    edges = crossings(t, v, level)
    periods = _window(periods, edges.size - 1)
    return float(periods / (edges[-1] - edges[-1 - periods]))


def frequency_track(t, v, level=0.0, periods=10):
    """Frequency over consecutive groups of `periods` periods, as (t_mid, f)."""
    periods = _count("periods", periods)
    bounds = crossings(t, v, level)[::periods]
    if bounds.size < 2:
        raise ValueError(f"fewer than {periods} full periods recorded")
    return (bounds[:-1] + bounds[1:]) / 2, periods / np.diff(bounds)


# QUADRATURE

def quadrature_phase_deg(t, i, q):
    """Phase (degrees) by which the rising zero crossing of q follows that of i.

    Each rising crossing of q inside a full period of i gives a fraction of that
    period, and the fractions are averaged as angles, so that a phase near 0 is
    not split between 0 and 360. The result is wrapped to (-180, 180].
    """
    i_edges = crossings(t, i)
    q_edges = crossings(t, q)

    period = np.searchsorted(i_edges, q_edges, side="right") - 1
    inside = (period >= 0) & (period < i_edges.size - 1)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two full periods of i hold a rising edge of q")
    start = i_edges[period[inside]]
    length = i_edges[period[inside] + 1] - start
    angle = 2 * np.pi * (q_edges[inside] - start) / length

    # Reject a q at another frequency, whose edges would still give an angle
    mean = np.mean(np.exp(1j * angle))
    if abs(mean) < 0.5:
        raise ValueError("i and q hold no steady phase")
    degrees = float(np.degrees(np.angle(mean)))
    return degrees + 360.0 if degrees <= -180.0 else degrees


def iq_error_deg(t, i, q, edge="rise"):
    """I/Q error (degrees) from the rising or the falling zero crossings of i and q."""
    if edge == "fall":
        i, q = -np.asarray(i), -np.asarray(q)
    elif edge != "rise":
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    return quadrature_phase_deg(t, i, q) - 90.0


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _vector("values", values, 1)
    return float(values[np.argmax(np.abs(values))])


# LOOP

def edge_offsets(ref_edges, div_edges):
    """For each div edge, its time minus that of the nearest ref edge (s)."""
    ref = _increasing("ref_edges", _vector("ref_edges", ref_edges, 2))
    div = _increasing("div_edges", _vector("div_edges", div_edges, 1))
    upper = np.clip(np.searchsorted(ref, div), 1, ref.size - 1)
    lower = upper - 1
    nearest = np.where(div - ref[lower] <= ref[upper] - div, ref[lower], ref[upper])
    return div - nearest


def lock_error(ref_edges, div_edges, cycles=20):
    """(largest |offset - mean|, mean) over the last `cycles` edge offsets."""
    cycles = _count("cycles", cycles)
    offsets = edge_offsets(ref_edges, div_edges)
    if offsets.size < cycles:
        raise ValueError(f"{offsets.size} div edges, {cycles} are needed")
    last = offsets[-cycles:]
    mean = float(np.mean(last))
    return float(np.max(np.abs(last - mean))), mean


# SPECTRUM

def tone_amplitude(t, v, f, periods=None):
    """Amplitude (V) of the component of v at f over the last whole periods.

    The window is resampled uniformly with at least 64 points a period, and
    never more coarsely than the input, before a single-bin DFT. With
    periods=None every whole period is used, and at least two are needed.
    """
    t, v = _waveform(t, v)
    f = _positive("f", f)

    # Allow for rounding so that a record of exactly N periods holds N
    periods = _window(periods, math.floor((t[-1] - t[0]) * f * (1 + 1e-9)))

    start = t[-1] - periods / f
    density = max(64, math.ceil(np.count_nonzero(t >= start) / periods))
    sample = np.arange(density * periods)
    resampled = np.interp(start + sample / (density * f), t, v)
    return float(abs(2 * np.mean(resampled * np.exp(-2j * np.pi * sample / density))))


def ref_spur_dbc(t, vctrl, fref, kvco):
    """Reference sideband (dBc) that the fref ripple on vctrl gives through kvco (Hz/V)."""
    fref = _positive("fref", fref)
    kvco = _positive("kvco", kvco)
    amplitude = tone_amplitude(t, vctrl, fref)
    if amplitude == 0:
        return -math.inf
    return 20 * math.log10(amplitude * kvco / (2 * fref))


# DIVIDER COUNT

def ratio_errors(input_edges, output_edges, ratio, start, periods):
    """Count errors of a divider over `periods` output periods after start.

    The output edges are taken from a window of (periods + 1) * ratio input periods that opens at start. A period
    between two of them that does not hold exactly `ratio` input edges is an error, and so is each of the
    `periods` that the window does not hold. A dead divider therefore scores `periods`, and a skipped output
    edge scores two (one long period and one missing).
    """
    inputs = _increasing("input_edges", _vector("input_edges", input_edges, 2))
    outputs = _increasing("output_edges", _vector("output_edges", output_edges, 0))
    ratio = _count("ratio", ratio)
    periods = _count("periods", periods)
    try:
        start = float(start)
    except (TypeError, ValueError):
        raise ValueError(f"start is not a number: {start!r}") from None
    first = np.searchsorted(inputs, start, side="left")
    if start < inputs[0] or first + (periods + 1) * ratio >= inputs.size:
        raise ValueError(f"the input record does not hold {periods + 1} output periods after {start}")
    end = inputs[first + (periods + 1) * ratio]

    window = outputs[(outputs >= start) & (outputs <= end)][:periods + 1]
    held = np.searchsorted(inputs, window[1:], side="left") - np.searchsorted(inputs, window[:-1], side="left")
    return int(np.count_nonzero(held != ratio)) + periods - held.size
