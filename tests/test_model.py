import math

import numpy as np
import pytest

from asclowpass import model

G = 35e-9
C_Y = G / (2 * math.pi * 1e3) / math.sqrt(2)
C_X = 2 * C_Y


def ideal_ota(**changes):
    values = dict(g=G, tau=0.0, i_tail=0.0, n_b=8.5, c_in=0.0, white=0.0, flicker=0.0)
    values.update(changes)
    return model.Ota(**values)


def butterworth(**changes):
    # G/sqrt(C_X C_Y) at 1 kHz and C_X = 2 C_Y give Q = 0.707, so f_-3dB is exactly 1 kHz
    values = dict(g1=ideal_ota(), g3=ideal_ota(), g_out=0.0, c_out=0.0, c_x=C_X, c_y=C_Y, c_input=0.0,
                  c_buffer=0.0, buffer_gain=1.0, buffer_tau=0.0, buffer_white=0.0, buffer_flicker=0.0,
                  r_source=0.0, temp_c=27.0)
    values.update(changes)
    return model.Filter(**values)


# the biquad

def test_butterworth_f3db_and_gain():
    filter_model = butterworth()
    assert filter_model.f3db() == pytest.approx(1e3, rel=1e-6)
    assert filter_model.pass_gain_db() == pytest.approx(0.0, abs=1e-9)
    assert abs(filter_model.response(10e3)) == pytest.approx(1e-2, rel=0.01)


def test_g1_sets_the_gain_and_not_f3db():
    filter_model = butterworth(g1=ideal_ota(g=G * 13 / 14))
    assert filter_model.pass_gain_db() == pytest.approx(20 * math.log10(13 / 14), abs=1e-9)
    assert filter_model.f3db() == pytest.approx(1e3, rel=1e-6)


def test_output_conductance_lowers_the_gain():
    g_out = 0.1e-9
    expected = G ** 2 / (2 * g_out * (2 * g_out + G) + G ** 2)
    assert 10 ** (butterworth(g_out=g_out).pass_gain_db() / 20) == pytest.approx(expected, rel=1e-5)


def test_lag_raises_the_peak():
    lagged = butterworth(g3=ideal_ota(tau=math.tan(math.radians(3)) / (2 * math.pi * 1e3)))
    assert abs(lagged.response(1e3)) > abs(butterworth().response(1e3))


def test_dict_round_trip():
    filter_model = butterworth(g_out=1e-10, r_source=10e3)
    assert model.from_dict(filter_model.as_dict()) == filter_model


# noise

def test_buffer_noise_alone():
    filter_model = butterworth(buffer_white=1e-14)
    assert filter_model.noise_uvrms() == pytest.approx(1e6 * math.sqrt(1e-14 * 999), rel=1e-3)


def test_ota_noise_scales_with_density():
    low = butterworth(g1=ideal_ota(white=1e-13), g3=ideal_ota(white=1e-13)).noise_uvrms()
    high = butterworth(g1=ideal_ota(white=4e-13), g3=ideal_ota(white=4e-13)).noise_uvrms()
    assert high == pytest.approx(2 * low, rel=1e-9)


def test_g1_noise_in_band_appears_at_the_output():
    # G1's input noise sees the pass gain of one well inside the band
    filter_model = butterworth(g1=ideal_ota(white=1e-14))
    assert filter_model.noise_density(10.0) == pytest.approx(1e-14, rel=1e-3)


# large signal

def test_small_sine_is_clean_and_has_the_pass_gain():
    filter_model = butterworth()
    time, outputs = filter_model.waveform(0.002, 100.0, periods=2)
    assert np.ptp(outputs[0]) == pytest.approx(0.002, rel=0.01)
    assert filter_model.thd_pct(0.002, 100.0)[0] < 1e-3


def test_thd_rises_with_amplitude():
    filter_model = butterworth()
    low, high = (filter_model.thd_pct(amplitude)[0] for amplitude in (0.06, 0.12))
    assert high == pytest.approx(4 * low, rel=0.15)


def test_pair_offset_adds_even_harmonics():
    filter_model = butterworth()
    offsets = np.array([[0.0, 0.0, 0.0, 0.0], [0.01, -0.01, 0.01, -0.01]])
    clean, shifted = filter_model.thd_pct(0.06, offsets=offsets)
    assert shifted > 1.5 * clean


# fits

def test_fit_lag_recovers_g_and_tau():
    freq = np.logspace(0, 5, 51)
    g, tau = model.fit_lag(freq, 3.5e-8 / (1 + 2j * np.pi * freq * 7e-6))
    assert g == pytest.approx(3.5e-8, rel=1e-4)
    assert tau == pytest.approx(7e-6, rel=1e-3)


def test_fit_lag_rejects_nan():
    freq = np.logspace(0, 5, 51)
    transfer = np.full(51, 3.5e-8 + 0j)
    transfer[20] = np.nan
    with pytest.raises(ValueError):
        model.fit_lag(freq, transfer)


def test_fit_tanh_recovers_tail_and_slope():
    u_t = model.thermal_voltage(27.0)
    v_id = np.linspace(-0.2, 0.2, 101)
    i_out = 1.7e-8 * np.tanh((v_id + 0.003) / (2 * 9.0 * u_t)) + 2e-11
    i_t, n_b, residual = model.fit_tanh(v_id, i_out, 27.0)
    assert i_t == pytest.approx(1.7e-8, rel=1e-4)
    assert n_b == pytest.approx(9.0, rel=1e-4)
    assert residual < 1e-6


def test_fit_tanh_rejects_a_falling_curve():
    v_id = np.linspace(-0.2, 0.2, 101)
    with pytest.raises(ValueError):
        model.fit_tanh(v_id, -1e-8 * np.tanh(v_id / 0.4), 27.0)


def test_fit_noise_recovers_white_and_flicker():
    freq = np.logspace(0, 3, 31)
    white, flicker = model.fit_noise(freq, 2e-14 + 5e-12 / freq)
    assert white == pytest.approx(2e-14, rel=1e-6)
    assert flicker == pytest.approx(5e-12, rel=1e-6)


def test_fit_noise_rejects_a_negative_density():
    freq = np.logspace(0, 3, 31)
    density = 2e-14 + 5e-12 / freq
    density[3] = -1e-14
    with pytest.raises(ValueError):
        model.fit_noise(freq, density)


def test_amplitudes_side_by_side_match_single_runs():
    filter_model = butterworth()
    together = filter_model.thd_pct(np.array([0.06, 0.12]))
    assert together[0] == pytest.approx(filter_model.thd_pct(0.06)[0], rel=1e-9)
    assert together[1] == pytest.approx(filter_model.thd_pct(0.12)[0], rel=1e-9)
