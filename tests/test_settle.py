import numpy as np
import pytest

from meas import settle

TIME = np.arange(0, 130e-6, 10e-9)


def exponential(final, start, tau, ramp_end):
    wave = np.full(TIME.size, start, dtype=float)
    after = TIME >= ramp_end
    wave[after] = final + (start - final) * np.exp(-(TIME[after] - ramp_end) / tau)
    return wave


def test_known_settling():
    wave = exponential(0.8, 0.0, 1e-6, 1e-6)
    # 0.8 * exp(-t/tau) = 5 mV at t = tau * ln(160)
    value = settle.settle_time(TIME, [wave], [0.8], 1e-6)
    assert value == pytest.approx(1e-6 * np.log(160), abs=20e-9)


def test_slower_output_decides():
    fast = exponential(0.8, 0.0, 1e-6, 1e-6)
    slow = exponential(0.6, 0.0, 3e-6, 1e-6)
    one = settle.settle_time(TIME, [fast, slow], [0.8, 0.6], 1e-6)
    other = settle.settle_time(TIME, [slow, fast], [0.6, 0.8], 1e-6)
    assert one == other == pytest.approx(3e-6 * np.log(120), abs=20e-9)


def test_stuck_output_reports_past_the_run():
    stuck = np.full(TIME.size, 1.8)
    value = settle.settle_time(TIME, [stuck], [0.8], 1e-6)
    assert value > TIME[-1] - 1e-6


def test_settled_before_ramp_end_is_zero():
    flat = np.full(TIME.size, 0.8)
    assert settle.settle_time(TIME, [flat], [0.8], 1e-6) == 0.0


def test_ramp_past_record_refused():
    with pytest.raises(ValueError):
        settle.settle_time(TIME[:10], [np.zeros(10)], [0.0], 1e-6)


def write_case_files(folder, waves):
    for case in settle.CASES["startup"]:
        names = [f"outp_{case}", f"outn_{case}"]
        columns = [TIME] + [waves[name] for name in names]
        rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in zip(*columns))
        (folder / f"startup_{case}.txt").write_text(" time " + " ".join(names) + "\n" + rows + "\n")
    (folder / "startup_op.txt").write_text(" final_p final_n\n0.8 0.7\n")


@pytest.mark.parametrize("slow_case", ["a", "d"])
def test_worst_case_reported(tmp_path, monkeypatch, capsys, slow_case):
    waves = {}
    for case, ramp_end in settle.CASES["startup"].items():
        tau = 2e-6 if case == slow_case else 0.2e-6
        waves[f"outp_{case}"] = exponential(0.8, 0.0, tau, ramp_end)
        waves[f"outn_{case}"] = exponential(0.7, 0.0, tau, ramp_end)
    write_case_files(tmp_path, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(2 * np.log(160), abs=0.03)
    assert float(figures["settle_us"]) == float(figures[f"settle_{slow_case}_us"])


def test_main_fails_without_operating_point(tmp_path, monkeypatch):
    waves = {f"out{side}_{case}": np.zeros(TIME.size) for case in settle.CASES["startup"] for side in "pn"}
    write_case_files(tmp_path, waves)
    (tmp_path / "startup_op.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1


def test_main_fails_without_a_case(tmp_path, monkeypatch):
    waves = {f"out{side}_{case}": np.zeros(TIME.size) for case in settle.CASES["startup"] for side in "pn"}
    write_case_files(tmp_path, waves)
    (tmp_path / "startup_c.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main([]) == 1


def test_ambient_bench_reads_its_own_files(tmp_path, monkeypatch, capsys):
    # a 5 us time constant from 0.8 V down to 0.6 V and 0.7 V: 5 mV after 5 us * ln(40)
    outp = exponential(0.6, 0.8, 5e-6, 1e-6)
    outn = exponential(0.7, 0.8, 5e-6, 1e-6)
    rows = "\n".join(f"{t:.6e} {p:.6e} {n:.6e}" for t, p, n in zip(TIME, outp, outn))
    (tmp_path / "startup_ambient_a.txt").write_text(" time outp_a outn_a\n" + rows + "\n")
    (tmp_path / "startup_ambient_op.txt").write_text(" final_p final_n\n0.6 0.7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["startup_ambient"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(5 * np.log(40), abs=0.03)
    assert set(figures) == {"settle_a_us", "settle_us"}


def test_ambient_bench_fails_on_startup_files(tmp_path, monkeypatch):
    waves = {f"out{side}_{case}": np.zeros(TIME.size) for case in settle.CASES["startup"] for side in "pn"}
    write_case_files(tmp_path, waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["startup_ambient"]) == 1


def test_unknown_bench_refused():
    assert settle.main(["nobench"]) == 2
