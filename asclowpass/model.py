"""Behavioural model of the filter, with its parameters taken from block runs at one corner."""

import math
from dataclasses import dataclass, asdict, replace

import numpy as np
from scipy.optimize import brentq, curve_fit

from . import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class Ota:
    """One bulk-driven OTA at its bias: differential short-circuit output current per volt of input."""
    g: float          # transconductance at DC, S
    tau: float        # first-order lag of the transconductance, s
    i_tail: float     # I_T of I_out = I_T tanh(V_id / (2 n_b U_T)), A
    n_b: float        # effective slope factor of the bulk-driven pair
    c_in: float       # input capacitance, F
    white: float      # input-referred noise density, white part, V^2/Hz
    flicker: float    # input-referred noise density at 1 Hz, flicker part, V^2/Hz

    def transfer(self, s):
        return self.g / (1 + s * self.tau)

    def noise(self, freq):
        return self.white + self.flicker / freq


@dataclass(frozen=True)
class Filter:
    """The biquad H(s) = G1 G2 / (C1 C2 s^2 + C1 G4 s + G2 G3), with every part at its corner.

    Capacitances and conductances are differential: the current into the P node for one volt
    of differential voltage, so a floating capacitor counts once and a grounded one half.
    """
    g1: Ota
    g3: Ota           # also stands for G2 and G4, which share PB_OTA and the internal common mode
    g_out: float      # output conductance of one OTA output, S
    c_out: float      # output capacitance of one OTA output, F
    c_x: float        # capacitors and wiring at X, F
    c_y: float        # capacitors and wiring at Y, F
    c_input: float    # capacitance at INP and INN besides G1's own input, F
    c_buffer: float   # buffer input capacitance, F
    buffer_gain: float
    buffer_tau: float
    buffer_white: float
    buffer_flicker: float
    r_source: float   # signal source resistance of one side, Ohm
    temp_c: float

    # node admittances
    def y_x(self, s):
        return s * (self.c_x + 2 * self.c_out + self.g3.c_in) + 2 * self.g_out

    def y_y(self, s):
        return s * (self.c_y + 2 * self.c_out + 2 * self.g3.c_in + self.c_buffer) + 2 * self.g_out

    def denominator(self, s):
        g2 = g3 = g4 = self.g3.transfer(s)
        return self.y_x(s) * (self.y_y(s) + g4) + g2 * g3

    def source_divider(self, s):
        # a differential capacitance C loads each side with 2 C to ground
        return 1 / (1 + s * self.r_source * 2 * (self.c_input + self.g1.c_in))

    def buffer(self, s):
        return self.buffer_gain / (1 + s * self.buffer_tau)

    def response(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        core = self.g1.transfer(s) * self.g3.transfer(s) / self.denominator(s)
        return self.source_divider(s) * core * self.buffer(s)

    def pass_gain_db(self):
        return 20 * math.log10(abs(self.response(1.0)))

    def f3db(self):
        level = abs(self.response(1.0)) / math.sqrt(2)
        return brentq(lambda f: abs(self.response(f)) - level, 10.0, 100e3, xtol=1e-6)

    # noise
    def noise_paths(self, freq):
        """Each noise source as (transfer to the differential output, its density in V^2/Hz).

        An OTA's input noise enters as a current at its output node, so X sees G1 and G3 and
        Y sees G2 and G4. The source resistors sit ahead of G1 behind the input RC.
        """
        freq = np.asarray(freq, dtype=float)
        s = 2j * np.pi * freq
        g = self.g3.transfer(s)
        buffer = self.buffer(s)
        to_y_from_x = buffer * g / self.denominator(s)
        to_y_from_y = buffer * self.y_x(s) / self.denominator(s)
        source = np.full_like(freq, 4 * BOLTZMANN * (self.temp_c + 273.15) * 2 * self.r_source)
        return [
            (to_y_from_x * self.g1.transfer(s) * self.source_divider(s), source),
            (to_y_from_x * self.g1.transfer(s), self.g1.noise(freq)),
            (to_y_from_x * g, self.g3.noise(freq)),
            (to_y_from_y * g, self.g3.noise(freq)),
            (to_y_from_y * g, self.g3.noise(freq)),
            (np.ones_like(s), self.buffer_white + self.buffer_flicker / freq),
        ]

    def noise_density(self, freq):
        """Differential output noise density, V^2/Hz."""
        return sum(abs(transfer) ** 2 * density for transfer, density in self.noise_paths(freq))

    def noise_uvrms(self, low=1.0, high=1e3, points=2000):
        freq = np.logspace(math.log10(low), math.log10(high), points)
        return 1e6 * math.sqrt(np.trapezoid(self.noise_density(freq), freq))

    # large signal
    def waveform(self, amplitude, freq, offsets=None, time_step=1e-6, settle=6e-3, periods=4):
        """Differential output for a sine of peak-to-peak amplitude at the input pins, by RK4.

        offsets holds the input offsets of G1 to G4 (V), one row per run, and amplitude may hold
        one value per run, so many draws or amplitudes integrate together. Returns the time of
        the last periods and one output row per run.
        """
        amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
        offsets = np.zeros((amplitude.size, 4)) if offsets is None else np.atleast_2d(offsets)
        amplitude = np.broadcast_to(amplitude, offsets.shape[:1])
        otas = (self.g1, self.g3, self.g3, self.g3)
        u_t = thermal_voltage(self.temp_c)
        scale = np.array([2 * ota.n_b * u_t for ota in otas])[:, None]
        # I_T is taken as G 2 n_b U_T so that the tanh has the AC fit's slope at zero input;
        # the DC fit's own I_T agrees within about 1%
        tail = np.array([ota.g * 2 * ota.n_b * u_t for ota in otas])[:, None]
        tau = np.array([ota.tau for ota in otas])[:, None]
        lagged = tau > 0
        rate = np.where(lagged, 1 / np.where(lagged, tau, 1.0), 0.0)
        shift = offsets.T
        c_x = self.c_x + 2 * self.c_out + self.g3.c_in
        c_y = self.c_y + 2 * self.c_out + 2 * self.g3.c_in + self.c_buffer
        steps_per_period = round(1 / (freq * time_step))
        time_step = 1 / (freq * steps_per_period)
        # one sample more than the periods, so the record spans them end to end
        kept = periods * steps_per_period + 1
        steps = math.ceil(settle / time_step) + kept

        def derivative(time, state):
            v_x, v_y, currents = state[0], state[1], state[2:]
            inputs = np.stack([0.5 * amplitude * math.sin(2 * math.pi * freq * time), v_x, v_y, v_y])
            target = tail * np.tanh((inputs + shift) / scale)
            d_currents = (target - currents) * rate
            currents = np.where(lagged, currents, target)
            d_x = (currents[0] - currents[2] - 2 * self.g_out * v_x) / c_x
            d_y = (currents[1] - currents[3] - 2 * self.g_out * v_y) / c_y
            return np.vstack([d_x, d_y, d_currents])

        state = np.zeros((6, offsets.shape[0]))
        output = np.empty((kept, offsets.shape[0]))
        for step in range(steps):
            time = step * time_step
            k1 = derivative(time, state)
            k2 = derivative(time + time_step / 2, state + time_step / 2 * k1)
            k3 = derivative(time + time_step / 2, state + time_step / 2 * k2)
            k4 = derivative(time + time_step, state + time_step * k3)
            state = state + time_step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            index = step - (steps - kept)
            if index >= 0:
                output[index] = state[1]
        time = (np.arange(kept) + steps - kept + 1) * time_step
        return time, self.buffer_gain * output.T

    def thd_pct(self, amplitude, freq=250.0, offsets=None, periods=4):
        time, outputs = self.waveform(amplitude, freq, offsets, periods=periods)
        return np.array([measure.thd(time, output, freq, periods) for output in outputs])

    def amplitude_at_thd(self, thd_pct, freq=250.0, low=0.02, high=0.6):
        """Peak-to-peak differential input at which THD reaches thd_pct."""
        return brentq(lambda amplitude: self.thd_pct(amplitude, freq)[0] - thd_pct, low, high, xtol=1e-4)

    def as_dict(self):
        return asdict(self)


def from_dict(values):
    values = dict(values)
    values["g1"] = Ota(**values["g1"])
    values["g3"] = Ota(**values["g3"])
    return Filter(**values)


def with_tail(filter_model, factor):
    """The same filter with both OTA cases at factor times their current (G and I_T scale)."""
    return replace(filter_model, g1=replace(filter_model.g1, g=filter_model.g1.g * factor),
                   g3=replace(filter_model.g3, g=filter_model.g3.g * factor))


# fits to block runs

def fit_lag(freq, transfer):
    """G0 and the first-order lag tau of a transconductance sampled against frequency."""
    freq = np.asarray(freq, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if not np.all(np.isfinite(transfer)) or abs(transfer[0]) == 0:
        raise ValueError("transconductance is not finite or zero at the lowest frequency")
    band = (freq >= 100) & (freq <= 3e3)
    if np.count_nonzero(band) < 3:
        raise ValueError("fewer than 3 points from 100 Hz to 3 kHz")
    g0 = float(abs(transfer[0]))
    ratio = g0 / transfer[band] - 1
    omega = 2 * np.pi * freq[band]
    tau = float(np.sum(ratio.imag * omega) / np.sum(omega ** 2))
    return g0, tau


def fit_tanh(v_id, i_out, temp_c, window=0.2):
    """I_T and n_b of I_out = I_T tanh((V_id + V_0) / (2 n_b U_T)) + I_0 over |V_id| <= window."""
    v_id = np.asarray(v_id, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    inside = np.abs(v_id) <= window
    if np.count_nonzero(inside) < 10:
        raise ValueError("fewer than 10 points of the DC sweep inside the fit window")
    u_t = thermal_voltage(temp_c)
    peak = float(np.max(np.abs(i_out[inside])))
    slope = float(np.polyfit(v_id[np.abs(v_id) < 0.02], i_out[np.abs(v_id) < 0.02], 1)[0])
    if peak <= 0 or slope <= 0:
        raise ValueError("the DC sweep does not rise with the input")

    def curve(v, i_t, n_b, v_0, i_0):
        return i_t * np.tanh((v + v_0) / (2 * n_b * u_t)) + i_0

    start = (peak, peak / slope / (2 * u_t), 0.0, 0.0)
    (i_t, n_b, v_0, i_0), _ = curve_fit(curve, v_id[inside], i_out[inside], p0=start, maxfev=20000)
    residual = curve(v_id[inside], i_t, n_b, v_0, i_0) - i_out[inside]
    return float(i_t), float(n_b), float(np.sqrt(np.mean(residual ** 2)) / peak)


def fit_noise(freq, density):
    """White and flicker parts of a noise density (V^2/Hz), by least squares on relative error."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or not np.all(density > 0):
        raise ValueError("noise density is not finite and positive")
    rows = np.column_stack([1 / density, 1 / (freq * density)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones_like(freq), rcond=None)
    if white < 0 or flicker < 0:
        raise ValueError(f"noise fit gave a negative part (white {white:.3g}, flicker {flicker:.3g})")
    return float(white), float(flicker)
