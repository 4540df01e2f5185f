import numpy as np
import pytest

from meas import prbs, rxd_stimulus, sigdet

VDD = 1.8
STEP = 1e-9


def record(on_ua, off_ua, peak_ua=0.6, attack=30e-9, prelude=False, stuck=False):
    """rxd of an ideal detector with the given levels on the sigdet envelope."""
    times = rxd_stimulus.envelope_times()
    time = np.arange(0.0, times["end"], STEP)
    amplitude = peak_ua * rxd_stimulus.envelope_at(time)
    bits = prbs.prbs7(time.size // 20 + 2)
    slot = np.clip(((time - 100e-9) // 20e-9).astype(int), 0, bits.size - 1)
    detect = np.zeros(time.size, dtype=bool)
    state = False
    for index, (now, level) in enumerate(zip(time, amplitude)):
        if now >= times["step"]:
            state = now >= times["step"] + attack
        elif now <= times["ramp_top"]:
            state = state or level >= on_ua
        elif not stuck:
            state = state and level >= off_ua
        detect[index] = state
    rxd = np.where(detect & (bits[slot] == 1), VDD, 0.0)
    if prelude:
        rxd[(time > 200e-9) & (time < 220e-9)] = VDD
    return time, rxd, amplitude


def detector_record(on_ua, off_ua, peak_ua=0.6):
    """det of an ideal detector with the given levels, without the step."""
    times = rxd_stimulus.envelope_times()
    time = np.arange(0.0, times["end"], STEP)
    amplitude = peak_ua * rxd_stimulus.envelope_at(time)
    det = np.zeros(time.size)
    state = False
    for index, (now, level) in enumerate(zip(time, amplitude)):
        if now <= times["ramp_top"]:
            state = state or level >= on_ua
        elif now < times["step"]:
            state = state and level >= off_ua
        else:
            state = True
        det[index] = VDD if state else 0.0
    return time, det, amplitude


def state_levels(time, det, amplitude):
    times = rxd_stimulus.envelope_times()
    return sigdet.detector_state_levels(time, det, amplitude, VDD / 2, times["ramp_start"],
                                        times["ramp_top"], times["ramp_end"])


def levels(time, rxd, amplitude):
    times = rxd_stimulus.envelope_times()
    return sigdet.detector_levels(time, rxd, amplitude, VDD / 2, times["ramp_start"],
                                  times["ramp_top"], times["ramp_end"], times["step"])


def test_known_levels_and_attack():
    on, off, attack = levels(*record(0.2, 0.1, attack=30e-9))
    # the first edge comes with the next one bit, at most 7 bits after the level is crossed
    ramp_rate = 0.6 / (rxd_stimulus.RAMP_NS * 1e-9)
    assert 0.2 - 1e-3 <= on < 0.2 + 7 * 20e-9 * ramp_rate
    assert 0.1 - 7 * 20e-9 * ramp_rate < off <= 0.1 + 1e-3
    assert 30e-9 - STEP <= attack < 30e-9 + 7 * 20e-9


def test_levels_in_the_other_order():
    on, off, _ = levels(*record(0.15, 0.3))
    assert on == pytest.approx(0.15, abs=0.02)
    assert off == pytest.approx(0.3, abs=0.02)


def test_edge_before_the_signal_fails():
    with pytest.raises(ValueError):
        levels(*record(0.2, 0.1, prelude=True))


def test_detector_that_never_deasserts_fails():
    # stuck high, rxd follows the bits through the rest at zero amplitude
    time, rxd, amplitude = record(0.2, 0.1, stuck=True)
    times = rxd_stimulus.envelope_times()
    rest = (time > times["ramp_end"]) & (time < times["step"])
    rxd[rest] = np.where((np.arange(rest.sum()) // 20) % 2, VDD, 0.0)
    with pytest.raises(ValueError):
        levels(time, rxd, amplitude)


def test_detector_that_never_asserts_fails():
    with pytest.raises(ValueError):
        levels(*record(1.0, 0.5))


def test_detector_state_levels():
    on, off = state_levels(*detector_record(0.25, 0.12))
    assert on == pytest.approx(0.25, abs=2e-3)
    assert off == pytest.approx(0.12, abs=2e-3)


def test_detector_state_levels_in_the_other_order():
    on, off = state_levels(*detector_record(0.12, 0.25))
    assert on == pytest.approx(0.12, abs=2e-3)
    assert off == pytest.approx(0.25, abs=2e-3)


def test_detector_high_before_the_signal_fails():
    time, det, amplitude = detector_record(0.25, 0.12)
    det[time < 300e-9] = VDD
    with pytest.raises(ValueError):
        state_levels(time, det, amplitude)


def test_detector_that_never_releases_fails():
    time, det, amplitude = detector_record(0.25, 0.0)
    with pytest.raises(ValueError):
        state_levels(time, det, amplitude)


def test_main_reads_record(tmp_path, monkeypatch, capsys):
    time, rxd, amplitude = record(0.2, 0.1)
    _, det, _ = detector_record(0.2, 0.08)
    keep = slice(None, None, 4)
    rows = np.column_stack([time[keep], rxd[keep], amplitude[keep], det[keep]])
    text = "time rxd amplitude det\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (tmp_path / "sigdet.txt").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sigdet.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert 0.199 <= float(figures["sigdet_assert_ua"]) < 0.22
    assert 0.08 < float(figures["sigdet_deassert_ua"]) <= 0.101
    assert float(figures["sigdet_det_on_ua"]) == pytest.approx(0.2, abs=2e-3)
    assert float(figures["sigdet_det_off_ua"]) == pytest.approx(0.08, abs=2e-3)
    assert float(figures["sigdet_hysteresis_db"]) == pytest.approx(20 * np.log10(0.2 / 0.08), abs=0.1)


def test_main_fails_without_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sigdet.main([]) == 1


def test_main_fails_without_det_column(tmp_path, monkeypatch):
    time, rxd, amplitude = record(0.2, 0.1)
    rows = np.column_stack([time[::4], rxd[::4], amplitude[::4]])
    text = "time rxd amplitude\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows)
    (tmp_path / "sigdet.txt").write_text(text + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sigdet.main([]) == 1


def test_main_fails_on_garbled_record(tmp_path, monkeypatch):
    (tmp_path / "sigdet.txt").write_text("time rxd amplitude det\n0 0 0 0\n1e-9 zero 0 0\n2e-9 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert sigdet.main([]) == 1
