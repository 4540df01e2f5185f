"""Parameters of the Verilog-A model from the block simulations.

The TIA core is read as a two-port between pd (port 1) and out_m (port 2),
the post-amplifier and the buffers as a gain with one pole each, and the
input noise as white, flicker and a voltage noise seen through the input
capacitance.
"""

import numpy as np
from scipy.optimize import curve_fit


class FitError(ValueError):
    pass


def _check(freq, *responses):
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 4:
        raise FitError("need at least 4 frequencies")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise FitError("frequencies must be positive and increase")
    arrays = []
    for response in responses:
        response = np.asarray(response, dtype=complex)
        if response.shape != freq.shape:
            raise FitError("a response and its frequencies differ in length")
        if not np.all(np.isfinite(response)):
            raise FitError("a response holds a non-finite value")
        arrays.append(response)
    return freq, arrays


def _capacitance(freq, admittance, band):
    """Least-squares C of Im(y) = 2 pi f C over the band."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise FitError(f"fewer than 3 frequencies in {band[0]:g}-{band[1]:g} Hz")
    omega = 2 * np.pi * freq[inside]
    return float(np.sum(omega * admittance.imag[inside]) / np.sum(omega ** 2))


def admittance(impedance):
    """Y of an n-port from its Z, both (frequencies, n, n)."""
    impedance = np.asarray(impedance, dtype=complex)
    if impedance.ndim != 3 or impedance.shape[1] != impedance.shape[2]:
        raise FitError("Z must be a square matrix at each frequency")
    if not np.all(np.isfinite(impedance)):
        raise FitError("Z holds a non-finite value")
    try:
        return np.linalg.inv(impedance)
    except np.linalg.LinAlgError:
        raise FitError("the Z matrix is singular") from None


def core(freq, y, band=(1e6, 300e6)):
    """The two cores and their coupling from the four-port Y.

    The ports are the main TIA's input and output, then the dummy's. Each
    core is C_in at its input, g_m from its input into R_out || C_out at its
    output, and R_F || C_F from output to input, so Y12 = -y_f and
    Y21 = g_m - y_f; g_m has a pole f_gm (the cascode), fitted to its phase. The cores are joined by four transcapacitances, each
    -Im(Y)/omega of one port's current against a port of the other core:
    c_ii input from input, c_io input from output, c_oi output from input
    (the shared cascode gate line), c_oo output from output (the
    post-amplifier's input pair); a plain coupling capacitor gives a
    positive value. Resistances and g_m come from the lowest frequency,
    capacitances from the band. g_m is positive for an inverting core.
    """
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    if y.shape != (freq.size, 4, 4):
        raise FitError("Y must be a 4 x 4 matrix at each frequency")
    _check(freq, *[y[:, row, column] for row in range(4) for column in range(4)])
    y_f = -y[:, 0, 1]
    g_m = y[:, 1, 0] + y_f
    y_in = y[:, 0, 0] - y_f
    y_out = y[:, 1, 1] - y_f
    for name, conductance in (("R_F", y_f[0].real), ("R_out", y_out[0].real)):
        if conductance <= 0:
            raise FitError(f"{name} is not positive at {freq[0]:g} Hz")
    inside = (freq >= band[0]) & (freq <= band[1])
    lag = -g_m[inside].imag / g_m[inside].real
    if np.sum(freq[inside] * lag) <= 0:
        raise FitError("g_m has no phase lag in the band")
    f_gm = np.sum(freq[inside] ** 2) / np.sum(freq[inside] * lag)
    fit = {
        "c_in": _capacitance(freq, y_in, band),
        "gm": float(g_m[0].real),
        "f_gm": float(f_gm),
        "r_out": float(1 / y_out[0].real),
        "c_out": _capacitance(freq, y_out, band),
        "r_f": float(1 / y_f[0].real),
        "c_f": _capacitance(freq, y_f, band),
    }
    for name, row, column in (("c_ii", 0, 2), ("c_io", 0, 3), ("c_oi", 1, 2), ("c_oo", 1, 3)):
        fit[name] = -_capacitance(freq, y[:, row, column], band)
    return fit


def single_pole(freq, response, f_max=None):
    """(gain, pole Hz) of a / (1 + j f / f_p) fitted to a complex response.

    The gain is the response at the lowest frequency and keeps its sign, so
    an inverted stage gives a negative gain. The pole is fitted to the
    response up to f_max, in relative error.
    """
    freq, (response,) = _check(freq, response)
    gain = response[0].real
    if gain == 0 or abs(response[0].imag) > 0.05 * abs(gain):
        raise FitError("the response at the lowest frequency is not a real gain")
    inside = freq <= (f_max if f_max is not None else freq[-1])
    if inside.sum() < 4:
        raise FitError("fewer than 4 frequencies under f_max")
    freq, response = freq[inside], response[inside]
    below = np.nonzero(np.abs(response) < abs(gain) / np.sqrt(2))[0]
    pole0 = freq[below[0]] if below.size else freq[-1]

    def model(f, log_pole):
        h = gain / (1 + 1j * f / np.exp(log_pole))
        return np.concatenate([h.real, h.imag])

    scale = np.concatenate([np.abs(response), np.abs(response)])
    try:
        (log_pole,), _ = curve_fit(
            model, freq, np.concatenate([response.real, response.imag]),
            p0=(np.log(pole0),), sigma=scale, maxfev=5000)
    except RuntimeError as error:
        raise FitError(f"single-pole fit: {error}") from None
    return float(gain), float(np.exp(log_pole))


def noise(freq, density, c_total):
    """in_white (A^2/Hz), in_flicker (A^2/Hz at 1 Hz), af and en_white (V^2/Hz).

    The input-referred density is fitted in log space as
    S(f) = in_white + in_flicker / f^af + en_white (2 pi f c_total)^2.
    """
    freq, (density,) = _check(freq, density)
    density = density.real
    if np.any(density <= 0):
        raise FitError("a noise density is not positive")
    if c_total <= 0:
        raise FitError("the input capacitance must be positive")
    power = density ** 2

    def log_model(f, log_white, log_flicker, af, log_en):
        omega_c = 2 * np.pi * f * c_total
        return np.log(np.exp(log_white) + np.exp(log_flicker) / f ** af
                      + np.exp(log_en) * omega_c ** 2)

    white0 = np.min(power)
    start = (np.log(white0), np.log(white0 * freq[0]), 1.0,
             np.log(white0 / (2 * np.pi * freq[-1] * c_total) ** 2))
    try:
        (log_white, log_flicker, af, log_en), _ = curve_fit(
            log_model, freq, np.log(power), p0=start,
            bounds=([-np.inf, -np.inf, 0.3, -np.inf], [np.inf, np.inf, 2.0, np.inf]),
            maxfev=20000)
    except RuntimeError as error:
        raise FitError(f"noise fit: {error}") from None
    return {"in_white": float(np.exp(log_white)), "in_flicker": float(np.exp(log_flicker)),
            "af": float(af), "en_white": float(np.exp(log_en))}


def bandwidth(freq, zt_db, at=1e6):
    """(Z_T at `at` in dB, -3 dB frequency): the first fall below Z_T(at) - 3 dB."""
    freq = np.asarray(freq, dtype=float)
    zt_db = np.asarray(zt_db, dtype=float)
    if freq.size < 4 or freq.shape != zt_db.shape:
        raise FitError("need at least 4 points of frequency and Z_T")
    if np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(zt_db)):
        raise FitError("frequencies must increase and Z_T be finite")
    if not freq[0] <= at <= freq[-1]:
        raise FitError(f"{at:g} Hz is outside the sweep")
    log_f = np.log(freq)
    level = float(np.interp(np.log(at), log_f, zt_db))
    limit = level - 3
    falls = np.nonzero((zt_db[:-1] >= limit) & (zt_db[1:] < limit))[0]
    if not falls.size:
        raise FitError("Z_T never falls 3 dB")
    k = falls[0]
    share = (zt_db[k] - limit) / (zt_db[k] - zt_db[k + 1])
    return level, float(np.exp(log_f[k] + share * (log_f[k + 1] - log_f[k])))
