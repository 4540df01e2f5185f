import numpy as np
import pytest

from meas import la_reset

UI = 20e-9
VDD = 1.8


def record(runs, trip, step=0.1e-9, release=0.05e-9):
    """data: a one, then each run of zeros after a single one, then a one;
    rst rises trip after data falls, where the run is longer than that, and
    falls release after data rises."""
    bits = []
    for length in runs:
        bits += [1] + [0] * length
    bits += [1, 1]
    time = np.arange(0, (len(bits) + 2) * UI, step)
    data = np.zeros_like(time)
    rst = np.zeros_like(time)
    for k, bit in enumerate(bits):
        data[(time >= k * UI) & (time < (k + 1) * UI)] = VDD * bit
    start = 0.0
    for k in range(1, len(bits)):
        if bits[k] == 0 and bits[k - 1] == 1:
            start = k * UI
        if bits[k] == 1 and bits[k - 1] == 0:
            end = k * UI
            if end - start > trip:
                rst[(time >= start + trip) & (time < end + release)] = VDD
    return time, data, rst


def test_known_answer():
    time, data, rst = record(range(17, 25), 0.395e-6)
    trip, shortest, longest, release = la_reset.reset_figures(
        la_reset.low_runs(time, data, rst, VDD / 2))
    assert trip == pytest.approx(0.395e-6, abs=0.2e-9)
    assert (shortest, longest) == (20, 19)
    assert release == pytest.approx(0.05e-9, abs=0.11e-9)


def test_a_run_passed_that_is_longer_than_one_that_tripped_fails():
    time, data, rst = record([18, 22, 21], 0.395e-6)
    # clear the reset in the 22-zero run
    rst[(time > 19 * UI) & (time < 42 * UI)] = 0
    with pytest.raises(ValueError):
        la_reset.reset_figures(la_reset.low_runs(time, data, rst, VDD / 2))


def test_no_reset_at_all_fails():
    time, data, rst = record(range(17, 25), 1e-6)
    with pytest.raises(ValueError):
        la_reset.reset_figures(la_reset.low_runs(time, data, rst, VDD / 2))


def test_reset_held_after_data_rose_fails():
    time, data, rst = record([18, 24], 0.395e-6)
    rst[time > 40 * UI] = VDD
    with pytest.raises(ValueError):
        la_reset.low_runs(time, data, rst, VDD / 2)


def write(folder, time, data, rst):
    rows = "\n".join(f"{t:.6e} {d:.6e} {r:.6e}" for t, d, r in zip(time, data, rst))
    (folder / "la_reset.txt").write_text(" time data rst\n" + rows + "\n")


def test_post_script(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert la_reset.main([]) == 1
    (tmp_path / "la_reset.txt").write_text(" time data rst\n0 0 0\n1e-9 x 0\n")
    assert la_reset.main([]) == 1
    write(tmp_path, *record(range(17, 25), 0.43e-6))
    assert la_reset.main([]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    assert figures["la_reset_run_bits"] == "22"
    assert figures["la_pass_run_bits"] == "21"
    assert float(figures["la_reset_us"]) == pytest.approx(0.43, abs=0.001)
    assert la_reset.main(["extra"]) == 2
