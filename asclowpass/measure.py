"""Measurements on ngspice results: tables, -3 dB frequency, tones, THD, settling, worst cases."""

import math
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

# resampling density for tone and thd, enough for harmonics far above the ninth
POINTS_PER_PERIOD = 512

# -3 dB sweeps: at most an eighth of a decade between the points around the crossing, where a
# cubic in log frequency is within 0.1% on a second-order response up to Q = 1; the cubic and
# a monotone interpolant must then agree within 0.5%
MAX_F3DB_STEP_DECADES = 0.125
F3DB_AGREEMENT_DECADES = math.log10(1.005)


def _finite(name, values):
    array = np.asarray(values)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional sequence")
    if array.size and not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _increasing(name, values):
    array = _finite(name, values).astype(float)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _same_length(scale, values):
    if len(scale) != len(values):
        raise ValueError(f"length mismatch: {len(scale)} points of scale against {len(values)} values")


def _columns(header):
    # a complex vector is written as two adjacent columns under one name
    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, 2))
            index += 2
        else:
            columns.append((name, 1))
            index += 1
    names = [name for name, _ in columns]
    if len(set(names)) != len(names):
        raise ValueError("a vector name repeats in the header (was wr_singlescale set?)")
    return columns


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    # ngspice writes no comments, but hand-made test inputs start with one
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line and not line[0].startswith("#")]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line of vector names (was wr_vecnames set?)")
    columns = _columns(header)
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}, line {number}: {len(fields)} entries where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}, line {number}: an entry is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}, line {number}: NaN or infinite entry")
        rows.append(row)
    data = np.array(rows)

    table = {}
    position = 0
    for name, width in columns:
        if width == 2:
            table[name] = data[:, position] + 1j * data[:, position + 1]
        else:
            table[name] = data[:, position]
        position += width
    return table


def f3db(freq, response):
    freq = _increasing("freq", freq)
    magnitude = np.abs(_finite("response", response))
    _same_length(freq, magnitude)
    if len(freq) < 4:
        raise ValueError("f3db needs at least 4 points")
    if freq[0] <= 0:
        raise ValueError("frequencies must be positive")
    if magnitude[0] == 0 or not np.all(magnitude > 0):
        raise ValueError("response is zero at some frequency")

    level = 20 * np.log10(magnitude / magnitude[0])
    target = -10 * math.log10(2)
    below = np.nonzero(level < target)[0]
    if below.size == 0:
        raise ValueError("response never falls 3 dB below its value at the lowest frequency")
    index = below[0]

    # a cubic in log frequency needs two points on each side of the crossing, close enough
    decade = np.log10(freq)
    if index < 2 or index + 1 >= len(freq):
        raise ValueError("the crossing lies within two points of an end of the sweep")
    widest = float(np.max(np.diff(decade[index - 2:index + 2])))
    if widest > MAX_F3DB_STEP_DECADES:
        raise ValueError(
            f"sweep too coarse at the crossing: {widest:.3g} decades between points, "
            f"at most {MAX_F3DB_STEP_DECADES} allowed"
        )

    # two interpolants of different order must agree, or the response bends too sharply
    crossings = []
    for shape in (CubicSpline, PchipInterpolator):
        curve = shape(decade, level)
        crossings.append(brentq(lambda x: curve(x) - target, decade[index - 1], decade[index]))
    if abs(crossings[0] - crossings[1]) > F3DB_AGREEMENT_DECADES:
        raise ValueError("the response bends too sharply near the crossing for this sweep")
    return float(10 ** crossings[0])


def _last_periods(t, v, freq, periods):
    t = _increasing("t", t)
    v = _finite("v", v).astype(float)
    _same_length(t, v)
    if not freq > 0:
        raise ValueError("frequency must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a whole number of at least 1")
    periods = int(periods)
    if len(t) < 4:
        raise ValueError("record has fewer than 4 points")

    span = periods / freq
    start = t[-1] - span
    # allow rounding in the simulator's stop time, nothing more
    if start < t[0] - 1e-9 * span:
        raise ValueError(f"record is {t[-1] - t[0]:.6g} s long, shorter than {periods} periods of {freq:g} Hz")
    start = max(start, t[0])

    # ngspice steps are uneven: resample onto whole periods, end point excluded
    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (span / count)
    return grid, CubicSpline(t, v)(grid)


def _bin(grid, values, freq):
    return 2.0 / len(grid) * np.sum(values * np.exp(-2j * np.pi * freq * grid))


def tone(t, v, freq, periods):
    grid, values = _last_periods(t, v, freq, periods)
    return _bin(grid, values, freq)


def thd(t, v, freq, periods, harmonics=9):
    if int(harmonics) != harmonics or not 2 <= harmonics < POINTS_PER_PERIOD // 2:
        raise ValueError(f"harmonics must be a whole number from 2 to {POINTS_PER_PERIOD // 2 - 1}")
    grid, values = _last_periods(t, v, freq, periods)
    amplitudes = [abs(_bin(grid, values, order * freq)) for order in range(1, int(harmonics) + 1)]
    if amplitudes[0] == 0:
        raise ValueError("the fundamental is zero")
    return 100.0 * math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]


def settling_time(t, v, tolerance, final=None):
    t = _increasing("t", t)
    v = _finite("v", v).astype(float)
    _same_length(t, v)
    if len(t) < 2:
        raise ValueError("record has fewer than 2 points")
    if not tolerance > 0:
        raise ValueError("tolerance must be positive")

    if final is None:
        tail = t >= t[-1] - 0.01 * (t[-1] - t[0])
        final = float(np.mean(v[tail]))
    elif not math.isfinite(final):
        raise ValueError("final value is NaN or infinite")
    band = tolerance * abs(final)
    if band == 0:
        raise ValueError("final value is zero, so a relative tolerance has no meaning")

    outside = np.nonzero(np.abs(v - final) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise ValueError("the record ends outside the tolerance band")

    # the step from the last point outside to the next one crosses the near band edge
    edge = final + math.copysign(band, v[last] - final)
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    return t[last] + fraction * (t[last + 1] - t[last]) - t[0]


def _values(values, reference):
    values = _finite("values", [float(value) for value in values])
    if values.size == 0:
        raise ValueError("no values given")
    if not math.isfinite(reference):
        raise ValueError("reference is NaN or infinite")
    return values


def worst(values, reference):
    values = _values(values, reference)
    return float(values[np.argmax(np.abs(values - reference))])


def drift_pct(values, reference):
    values = _values(values, reference)
    if reference == 0:
        raise ValueError("reference is zero")
    return float(np.max(np.abs(values - reference)) / abs(reference) * 100)
