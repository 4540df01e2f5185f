import numpy as np
import pytest

from meas import eye, prbs

UI = 20e-9
T0 = 100e-9


def nrz(bits, delay, high, low, step=0.05e-9):
    time = np.arange(0, T0 + (len(bits) + 4) * UI, step)
    index = np.floor((time - T0 - delay) / UI).astype(int)
    level = np.where((index >= 0) & (index < len(bits)), bits[np.clip(index, 0, len(bits) - 1)], 0)
    return time, np.where(level == 1, high, low)


def test_known_eye_and_delay():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, 7e-9, 0.15, -0.05)
    opening, delay = eye.inner_eye(time, volts, bits, T0, UI)
    assert opening == pytest.approx(0.20, abs=1e-6)
    assert 7e-9 < delay < 7e-9 + UI


def test_inverted_output_gives_negative_eye():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, 3e-9, -0.1, 0.1)
    opening, _ = eye.inner_eye(time, volts, bits, T0, UI)
    assert opening < -0.1


def test_closed_eye_from_a_slow_edge():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, 0, 0.1, -0.1)
    # single-pole low pass with a 40 ns time constant
    smooth = np.empty_like(volts)
    smooth[0] = volts[0]
    alpha = (time[1] - time[0]) / 40e-9
    for k in range(1, volts.size):
        smooth[k] = smooth[k - 1] + alpha * (volts[k] - smooth[k - 1])
    opening, _ = eye.inner_eye(time, smooth, bits, T0, UI)
    assert opening < 0.1


def test_time_must_increase():
    with pytest.raises(ValueError):
        eye.inner_eye([0, 1, 1], [0, 0, 0], [0, 1], 0, 1)


def test_record_cut_short_fails():
    bits = prbs.prbs7(127)
    time, volts = nrz(bits, 3e-9, 0.1, -0.1)
    short = time < T0 + 100 * UI
    with pytest.raises(ValueError):
        eye.inner_eye(time[short], volts[short], bits, T0, UI)


def test_main_reads_record(tmp_path, monkeypatch, capsys):
    bits = prbs.sequence()
    time, volts = nrz(bits, 5e-9, 0.05, -0.05, step=0.1e-9)
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, volts))
    (tmp_path / "prbs.txt").write_text(" time vdiff\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main() == 0
    out = capsys.readouterr().out
    assert "eye_mv = 100" in out


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main() == 1


def test_main_fails_on_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "prbs.txt").write_text(" time vdiff\n0 0\n1e-9 zero\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert eye.main() == 1
