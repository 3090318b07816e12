import math
from pathlib import Path

import numpy as np
import pytest

from asclowpass import measure

CASES = Path(__file__).parent / "cases"


def uneven_time(stop, count, seed=1):
    # steps that vary by a factor of about 5, as ngspice's do
    steps = np.random.default_rng(seed).uniform(0.3, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


# read_table

def test_read_table_good_file():
    table = measure.read_table(CASES / "rc_ac.data")
    assert list(table) == ["frequency", "v(b)", "gain", "v(a,b)"]
    assert np.iscomplexobj(table["v(b)"]) and np.iscomplexobj(table["v(a,b)"])
    assert not np.iscomplexobj(table["gain"])
    assert len(table["frequency"]) == 7
    assert table["frequency"][4] == pytest.approx(1000.0)
    assert table["v(b)"][4] == pytest.approx(0.5 - 0.5j, abs=1e-6)
    assert table["v(a,b)"][4] == pytest.approx(0.5 + 0.5j, abs=1e-6)
    assert table["gain"][4] == pytest.approx(abs(table["v(b)"][4]), rel=1e-6)


@pytest.mark.parametrize("name", ["rc_ac_truncated.data", "rc_ac_garbled.data", "absent.data"])
def test_read_table_bad_file(name):
    with pytest.raises(ValueError):
        measure.read_table(CASES / name)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(out)\n",
        " time v(out)\n 0.0 1.0\n 1e-3 nan\n",
        " 0.0 1.0\n 1e-3 2.0\n",
        " time v(out) time v(in)\n 0.0 1.0 0.0 2.0\n",
    ],
    ids=["empty", "header only", "nan", "no header", "scale repeated"],
)
def test_read_table_bad_text(tmp_path, text):
    path = tmp_path / "bad.data"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(path)


# f3db

def test_f3db_one_pole():
    freq = np.logspace(0, 5, 101)
    response = 1 / (1 + 1j * freq / 1000.0)
    assert measure.f3db(freq, response) == pytest.approx(1000.0, rel=0.005)
    assert measure.f3db(freq, np.abs(response)) == pytest.approx(1000.0, rel=0.005)


def test_f3db_butterworth():
    freq = np.logspace(1, 4, 61)
    x = freq / 1000.0
    response = 2.5 / (1 - x**2 + 1j * math.sqrt(2) * x)
    assert measure.f3db(freq, response) == pytest.approx(1000.0, rel=0.005)


def test_f3db_first_crossing_after_peak():
    # Q = 2 peaks near f0 and crosses -3 dB at 1.4845 f0
    freq = np.logspace(1, 4, 301)
    x = freq / 1000.0
    response = 1 / (1 - x**2 + 1j * x / 2)
    assert measure.f3db(freq, response) == pytest.approx(1000.0 * 1.4845, rel=0.005)


def butterworth(freq, gain=1.0):
    x = np.asarray(freq) / 1000.0
    return gain / (1 - x**2 + 1j * math.sqrt(2) * x)


def test_f3db_butterworth_uneven_grid():
    # steps from 0.02 to 0.12 decades, in no order
    steps = np.random.default_rng(7).uniform(0.02, 0.12, 60)
    freq = 10 ** (1 + np.concatenate(([0.0], np.cumsum(steps))))
    assert measure.f3db(freq, butterworth(freq, 0.4)) == pytest.approx(1000.0, rel=0.005)


@pytest.mark.parametrize("offset", [0.0, 0.03, 0.06, 0.09])
def test_f3db_butterworth_sparse_grid(offset):
    # eight points a decade, the coarsest sweep accepted, wherever the points fall
    freq = 10 ** (1 + offset + np.arange(25) / 8)
    assert measure.f3db(freq, butterworth(freq)) == pytest.approx(1000.0, rel=0.005)


@pytest.mark.parametrize(
    "freq",
    [10 ** (1 + np.arange(13) / 4), np.array([10.0, 100.0, 900.0, 1100.0, 10e3])],
    ids=["four a decade", "gaps beside the crossing"],
)
def test_f3db_refuses_coarse_sweep(freq):
    with pytest.raises(ValueError, match="coarse"):
        measure.f3db(freq, butterworth(freq))


def test_f3db_refuses_crossing_at_the_end():
    freq = np.logspace(1, 3.05, 40)
    with pytest.raises(ValueError, match="end of the sweep"):
        measure.f3db(freq, butterworth(freq))


@pytest.mark.parametrize(
    "freq, response",
    [
        ([1.0, 10.0, 100.0], [1.0, 0.99, 0.98]),
        ([1.0, 100.0, 10.0, 1000.0], [1.0, 0.9, 0.5, 0.1]),
        ([1.0, 10.0, 100.0], [1.0, 0.5, 0.1]),
        ([1.0, 10.0, 100.0], [1.0, math.nan, 0.1]),
    ],
    ids=["no crossing", "not increasing", "three points", "nan"],
)
def test_f3db_bad_input(freq, response):
    with pytest.raises(ValueError):
        measure.f3db(freq, response)


# tone and thd

def test_tone_amplitude_and_sign():
    t = uneven_time(10e-3, 4000)
    omega = 2 * np.pi * 1000.0
    assert measure.tone(t, 0.3 * np.cos(omega * t), 1000.0, 5) == pytest.approx(0.3, abs=1e-4)
    assert measure.tone(t, 0.1 - 0.3 * np.cos(omega * t), 1000.0, 5) == pytest.approx(-0.3, abs=1e-4)
    assert measure.tone(t, 0.3 * np.sin(omega * t), 1000.0, 5) == pytest.approx(-0.3j, abs=1e-4)


def test_tone_uses_last_periods():
    t = uneven_time(10e-3, 4000)
    amplitude = np.where(t < 5e-3, 1.0, 0.2)
    v = amplitude * np.cos(2 * np.pi * 1000.0 * t)
    assert abs(measure.tone(t, v, 1000.0, 4)) == pytest.approx(0.2, abs=1e-4)


@pytest.mark.parametrize("order, share, expected", [(3, 0.01, 1.00), (2, 0.02, 2.00)])
def test_thd_set_harmonic(order, share, expected):
    t = uneven_time(16e-3, 6000)
    phase = 2 * np.pi * 250.0 * t
    v = 0.03 * (np.sin(phase) + share * np.sin(order * phase + 0.7)) + 0.4
    assert measure.thd(t, v, 250.0, 3) == pytest.approx(expected, abs=0.02)


def test_truncated_waveform_fails():
    # 3.5 periods of 250 Hz cannot give the last 4
    t = uneven_time(14e-3, 3000)
    v = np.sin(2 * np.pi * 250.0 * t)
    with pytest.raises(ValueError):
        measure.tone(t, v, 250.0, 4)
    with pytest.raises(ValueError):
        measure.thd(t, v, 250.0, 4)
    assert measure.thd(t, v, 250.0, 3) == pytest.approx(0.0, abs=0.02)


def test_tone_bad_time():
    t = uneven_time(10e-3, 1000)
    v = np.sin(2 * np.pi * 1000.0 * t)
    backwards = t.copy()
    backwards[500], backwards[501] = backwards[501], backwards[500]
    with pytest.raises(ValueError):
        measure.tone(backwards, v, 1000.0, 4)
    v[700] = math.nan
    with pytest.raises(ValueError):
        measure.tone(t, v, 1000.0, 4)


# settling_time

def test_settling_of_exponential():
    tau = 1e-3
    t = uneven_time(20e-3, 20000)
    rising = 0.5 * (1 - np.exp(-t / tau))
    falling = 0.5 + 2.0 * np.exp(-t / tau)
    assert measure.settling_time(t, rising, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)
    assert measure.settling_time(t, rising, 0.01, final=0.5) == pytest.approx(tau * math.log(100), rel=0.01)
    assert measure.settling_time(t, falling, 0.01, final=0.5) == pytest.approx(tau * math.log(400), rel=0.01)


def test_settling_from_later_start():
    tau = 1e-3
    t = 5e-3 + uneven_time(20e-3, 20000)
    v = -0.5 * (1 - np.exp(-(t - t[0]) / tau))
    assert measure.settling_time(t, v, 0.01) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_bad_input():
    t = np.linspace(0, 1e-3, 100)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.ones(99), 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t[::-1], np.ones(100), 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.full(100, math.nan), 0.01)
    with pytest.raises(ValueError):
        measure.settling_time(t, np.sin(2 * np.pi * 1e4 * t), 0.01, final=0.0)
    with pytest.raises(ValueError):
        measure.settling_time(t, t, 0.01, final=2e-3)


# worst and drift_pct

@pytest.mark.parametrize("values", [[1040.0, 950.0], [950.0, 1040.0]])
def test_worst_either_order(values):
    assert measure.worst(values, 1000.0) == 950.0


@pytest.mark.parametrize("values, winner", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0)])
def test_worst_keeps_sign(values, winner):
    assert measure.worst(values, 0.0) == winner


@pytest.mark.parametrize("values", [[990.0, 1030.0], [1030.0, 990.0]])
def test_drift_either_order(values):
    assert measure.drift_pct(values, 1000.0) == pytest.approx(3.0)
    assert measure.drift_pct(values, -1000.0) == pytest.approx(203.0)


def test_worst_bad_input():
    with pytest.raises(ValueError):
        measure.worst([], 1.0)
    with pytest.raises(ValueError):
        measure.worst([1.0, math.nan], 1.0)
    with pytest.raises(ValueError):
        measure.drift_pct([1.0, 2.0], 0.0)
