import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas import model_fit

FREQ = np.logspace(5, np.log10(2e9), 87)
CORE = {"c_in": 160e-15, "gm": 8.2e-3, "f_gm": 6e9, "r_out": 1.9e3, "c_out": 380e-15,
        "r_f": 12.4e3, "c_f": -4.7e-15, "c_ii": 6e-15, "c_io": 5e-15, "c_oi": 60e-15,
        "c_oo": 37e-15}
C_REPLICA = 2.1e-12


def four_port(p, freq=FREQ):
    """Y of the model's two cores and their coupling, ports pd, out_m, in_d, out_d."""
    s = 2j * np.pi * freq
    y_f = 1 / p["r_f"] + s * p["c_f"]
    g_m = p["gm"] / (1 + 1j * freq / p["f_gm"])
    y = np.zeros((freq.size, 4, 4), dtype=complex)
    for first, c_in in ((0, p["c_in"]), (2, p["c_in"] + C_REPLICA)):
        out = first + 1
        y[:, first, first] = s * c_in + y_f
        y[:, first, out] = -y_f
        y[:, out, first] = g_m - y_f
        y[:, out, out] = 1 / p["r_out"] + s * p["c_out"] + y_f
        other_in, other_out = 2 - first, 3 - first
        y[:, first, other_in] = -s * p["c_ii"]
        y[:, first, other_out] = -s * p["c_io"]
        y[:, out, other_in] = -s * p["c_oi"]
        y[:, out, other_out] = -s * p["c_oo"]
    return y


def test_core_known_answer():
    fit = model_fit.core(FREQ, four_port(CORE))
    for name, value in CORE.items():
        assert fit[name] == pytest.approx(value, rel=0.02), name


def test_core_catches_a_gain_off_by_two_and_a_swapped_sign():
    doubled = dict(CORE, gm=2 * CORE["gm"])
    assert model_fit.core(FREQ, four_port(doubled))["gm"] == pytest.approx(2 * CORE["gm"], rel=0.01)
    swapped = dict(CORE, gm=-CORE["gm"])
    assert model_fit.core(FREQ, four_port(swapped))["gm"] == pytest.approx(-CORE["gm"], rel=0.01)


def test_core_through_impedance():
    y = four_port(CORE)
    fit = model_fit.core(FREQ, model_fit.admittance(np.linalg.inv(y)))
    assert fit["r_out"] == pytest.approx(CORE["r_out"], rel=1e-6)


@pytest.mark.parametrize("spoil", ["nan", "shape", "short", "negative_rf"])
def test_core_garbled_input_fails(spoil):
    y = four_port(CORE)
    freq = FREQ
    if spoil == "nan":
        y[10, 1, 1] = np.nan
    elif spoil == "shape":
        y = y[:, :3, :3]
    elif spoil == "short":
        freq, y = FREQ[:3], y[:3]
    else:
        y = four_port(dict(CORE, r_f=-CORE["r_f"]))
    with pytest.raises(model_fit.FitError):
        model_fit.core(freq, y)


def test_admittance_rejects_singular_and_garbled():
    with pytest.raises(model_fit.FitError):
        model_fit.admittance(np.ones((5, 2, 2)))
    with pytest.raises(model_fit.FitError):
        model_fit.admittance(np.full((5, 2, 2), np.nan))
    with pytest.raises(model_fit.FitError):
        model_fit.admittance(np.ones((5, 2, 3)))


@pytest.mark.parametrize("gain", [3.2, -3.2, 0.89])
def test_single_pole_known_answer_keeps_sign(gain):
    response = gain / (1 + 1j * FREQ / 800e6)
    fitted_gain, pole = model_fit.single_pole(FREQ, response, 500e6)
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert pole == pytest.approx(800e6, rel=0.01)


def test_single_pole_catches_a_pole_off_by_two():
    _, pole = model_fit.single_pole(FREQ, 3.0 / (1 + 1j * FREQ / 400e6))
    assert pole == pytest.approx(400e6, rel=0.01)


@pytest.mark.parametrize("spoil", ["nan", "length", "not_a_gain", "no_band"])
def test_single_pole_garbled_input_fails(spoil):
    response = 3.0 / (1 + 1j * FREQ / 800e6)
    freq, f_max = FREQ, None
    if spoil == "nan":
        response[5] = np.nan
    elif spoil == "length":
        response = response[:-1]
    elif spoil == "not_a_gain":
        response = 1j * response
    else:
        f_max = 1e5
    with pytest.raises(model_fit.FitError):
        model_fit.single_pole(freq, response, f_max)


def test_noise_known_answer():
    freq = np.logspace(4, np.log10(3e8), 90)
    c_total = 2.16e-12
    truth = {"in_white": 6e-24, "in_flicker": 3e-19, "af": 0.9, "en_white": 1e-17}
    power = (truth["in_white"] + truth["in_flicker"] / freq ** truth["af"]
             + truth["en_white"] * (2 * np.pi * freq * c_total) ** 2)
    fit = model_fit.noise(freq, np.sqrt(power), c_total)
    for name, value in truth.items():
        assert fit[name] == pytest.approx(value, rel=0.05), name


def test_noise_rejects_a_bad_density():
    freq = np.logspace(4, 8, 40)
    density = np.full(freq.size, 3e-12)
    density[3] = 0
    with pytest.raises(model_fit.FitError):
        model_fit.noise(freq, density, 2e-12)
    with pytest.raises(model_fit.FitError):
        model_fit.noise(freq, np.full(freq.size, 3e-12), 0)


def test_bandwidth_known_answer():
    freq = np.logspace(4, np.log10(2e9), 300)
    zt = 20 * np.log10(np.abs(33e3 / (1 + 1j * freq / 110e6)))
    level, bw = model_fit.bandwidth(freq, zt)
    assert level == pytest.approx(20 * np.log10(33e3), abs=0.01)
    assert bw == pytest.approx(110e6, rel=0.01)


def test_bandwidth_fails_without_a_fall_or_outside_the_sweep():
    freq = np.logspace(4, 9, 50)
    with pytest.raises(model_fit.FitError):
        model_fit.bandwidth(freq, np.full(freq.size, 90.0))
    with pytest.raises(model_fit.FitError):
        model_fit.bandwidth(freq[freq > 2e6], np.full(np.sum(freq > 2e6), 90.0))
    garbled = np.full(freq.size, 90.0)
    garbled[7] = np.nan
    with pytest.raises(model_fit.FitError):
        model_fit.bandwidth(freq, garbled)


# the bench's own glue

def load_bench():
    path = Path(__file__).resolve().parent.parent / "model" / "bench.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_fails_without_its_environment(monkeypatch, capsys):
    bench = load_bench()
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "not set" in capsys.readouterr().err
