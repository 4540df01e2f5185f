import numpy as np
import pytest

from meas import loopgain

FREQ = np.logspace(4, 10, 601)


def two_port(a0, pole1, pole2, r_out, c_in):
    """Y parameters at the break of an inverting amplifier loop.

    The amplifier (input R, output L) is a VCVS of gain -a0/((1+s/p1)(1+s/p2))
    behind r_out; the input side is c_in to ground.
    """
    s = 2j * np.pi * FREQ
    gain = a0 / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    y_ll = np.full_like(s, 1 / r_out)
    y_lr = gain / r_out
    y_rl = np.zeros_like(s)
    y_rr = s * c_in
    return y_ll, y_lr, y_rl, y_rr


def injections(y_ll, y_lr, y_rl, y_rr):
    v_right = 1 / (1 + (y_lr + y_rr) / (y_ll + y_rl))
    v_left = v_right - 1
    tv = -v_left / v_right
    ti = (y_ll + y_lr) / (y_rl + y_rr)
    return tv, ti


def test_recovers_known_loop_gain():
    y = two_port(20, 1e6, 300e6, 1e3, 1e-12)
    tv, ti = injections(*y)
    expected = y[1] / (y[0] + y[3])
    assert np.allclose(loopgain.loop_gain(tv, ti), expected)


def test_phase_margin_of_two_pole_loop():
    s = 2j * np.pi * FREQ
    gain = 100 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 100e6)))
    margin, unity, low = loopgain.phase_margin(FREQ, gain)
    # |T| = 1 near 78.6 MHz: 180 - atan(78.6) - atan(0.786)
    assert unity == pytest.approx(78.6e6, rel=0.01)
    assert margin == pytest.approx(180 - 89.27 - 38.2, abs=0.5)
    assert low == pytest.approx(100, rel=1e-3)


def test_third_pole_lowers_margin():
    s = 2j * np.pi * FREQ
    two = 100 / ((1 + s / (2 * np.pi * 1e6)) * (1 + s / (2 * np.pi * 100e6)))
    three = two / (1 + s / (2 * np.pi * 200e6))
    assert loopgain.phase_margin(FREQ, three)[0] < loopgain.phase_margin(FREQ, two)[0] - 10


def test_positive_feedback_refused():
    s = 2j * np.pi * FREQ
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQ, -10 / (1 + s / (2 * np.pi * 1e6)))


def test_gain_below_one_refused():
    with pytest.raises(ValueError):
        loopgain.phase_margin(FREQ, np.full(FREQ.size, 0.5 + 0j))


def write_run(folder, loop, tv, ti):
    for kind, name, ratio in (("v", "tv", tv), ("i", "ti", ti)):
        rows = "\n".join(f"{f:.8e} {r.real:.10e} {r.imag:.10e}" for f, r in zip(FREQ, ratio))
        (folder / f"loop_{loop}_{kind}.txt").write_text(
            f" frequency {name}_re {name}_im\n" + rows + "\n")


def test_main_reports_each_loop(tmp_path, monkeypatch, capsys):
    main_loop = two_port(20, 5e6, 2e9, 1e3, 1e-12)
    dummy_loop = two_port(20, 5e6, 200e6, 1e3, 1e-12)
    write_run(tmp_path, "main", *injections(*main_loop))
    write_run(tmp_path, "dummy", *injections(*dummy_loop))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    expected_main = loopgain.phase_margin(FREQ, main_loop[1] / (main_loop[0] + main_loop[3]))[0]
    expected_dummy = loopgain.phase_margin(FREQ, dummy_loop[1] / (dummy_loop[0] + dummy_loop[3]))[0]
    assert expected_main > expected_dummy + 10
    assert float(figures["pm_deg"]) == pytest.approx(expected_main, abs=0.1)
    assert float(figures["pm_dummy_deg"]) == pytest.approx(expected_dummy, abs=0.1)


def test_main_fails_on_missing_injection(tmp_path, monkeypatch):
    write_run(tmp_path, "main", *injections(*two_port(20, 5e6, 2e9, 1e3, 1e-12)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main() == 1
