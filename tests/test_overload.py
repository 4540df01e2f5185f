import numpy as np
import pytest

from meas import overload, prbs

UI = prbs.BIT_NS * 1e-9
T0 = (prbs.LEAD_NS + prbs.BURST_NS) * 1e-9
SATURATED = 0.47


def record(bits, delay, high, low, recovery_bits=1, step=0.1e-9):
    """Output held at SATURATED through the burst and recovery_bits more, then NRZ."""
    time = np.arange(0, T0 + (len(bits) + 4) * UI, step)
    index = np.floor((time - T0 - delay) / UI).astype(int)
    level = np.where((index >= 0) & (index < len(bits)), bits[np.clip(index, 0, len(bits) - 1)], 0)
    volts = np.where(level == 1, high, low)
    volts[time < T0 + recovery_bits * UI + delay] = SATURATED
    return time, volts


def run(tmp_path, monkeypatch, time, volts, name="overload.txt"):
    rows = "\n".join(f"{t:.6e} {v:.6e}" for t, v in zip(time, volts))
    (tmp_path / name).write_text(" time vdiff\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return overload.main()


def figures(text):
    return dict(line.split(" = ") for line in text.split("\n") if " = " in line)


def test_burst_then_bits():
    bits = [0, 1]
    points = prbs.overload_points(bits, burst_ns=40, i_burst=1e-3, bit_ns=20, edge_ns=2,
                                  lead_ns=100, i_on=10e-6)
    # the lead holds the bits' mean (5 uA); burst rises across 100 ns, falls
    # across 140 ns to bit 0, bit 1 rises across 160 ns
    expected = [(0, 5e-6), (99e-9, 5e-6), (101e-9, 1e-3), (139e-9, 1e-3), (141e-9, 0),
                (159e-9, 0), (161e-9, 10e-6), (180e-9, 10e-6)]
    assert len(points) == len(expected)
    for point, want in zip(points, expected):
        assert point == pytest.approx(want, abs=1e-15)


def test_burst_of_part_of_a_bit_refused():
    with pytest.raises(ValueError):
        prbs.overload_points([1, 0], burst_ns=30, bit_ns=20)


def test_first_bit_after_burst_not_counted(tmp_path, monkeypatch, capsys):
    bits = prbs.overload_sequence()
    assert bits[0] == 1 and bits[1] == 0
    time, volts = record(bits, 7e-9, 0.15, -0.05, recovery_bits=1)
    assert run(tmp_path, monkeypatch, time, volts) == 0
    assert float(figures(capsys.readouterr().out)["eye_mv"]) == pytest.approx(200, abs=0.01)


def test_second_bit_after_burst_counted(tmp_path, monkeypatch, capsys):
    bits = prbs.overload_sequence()
    time, volts = record(bits, 7e-9, 0.15, -0.05, recovery_bits=2)
    assert run(tmp_path, monkeypatch, time, volts) == 0
    # bit 1, a zero, still at the burst's level
    assert float(figures(capsys.readouterr().out)["eye_mv"]) < -100


def test_inverted_output_gives_negative_eye(tmp_path, monkeypatch, capsys):
    bits = prbs.overload_sequence()
    time, volts = record(bits, 3e-9, -0.1, 0.1)
    assert run(tmp_path, monkeypatch, time, volts) == 0
    assert float(figures(capsys.readouterr().out)["eye_mv"]) == pytest.approx(-200, abs=0.01)


def test_fails_without_record(tmp_path, monkeypatch):
    bits = prbs.overload_sequence()
    time, volts = record(bits, 7e-9, 0.15, -0.05)
    assert run(tmp_path, monkeypatch, time, volts, name="prbs.txt") == 1


def test_fails_on_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "overload.txt").write_text(" time vdiff\n0 0\n1e-9 0.1\n2e-9 -\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overload.main() == 1


def test_fails_on_record_that_ends_in_the_burst(tmp_path, monkeypatch):
    time = np.arange(0, T0, 0.1e-9)
    assert run(tmp_path, monkeypatch, time, np.full(time.size, SATURATED)) == 1
