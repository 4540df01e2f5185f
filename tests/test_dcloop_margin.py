import numpy as np
import pytest

from meas import dcloop_margin

FREQ = np.logspace(0, 9, 181)


def gain(unity, pole, dc=1e5):
    """A leaky integrator crossing one at unity Hz, with one more pole at pole Hz."""
    s = 1j * FREQ
    return dc / (1 + s * dc / unity) / (1 + s / pole)


def write(folder, mode, light, values):
    prefix = "tt" if mode == "track" else "ta"
    lines = [f"frequency {prefix}_re {prefix}_im"]
    lines += [f"{f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(FREQ, values)]
    (folder / f"loop_{mode}_{light}.txt").write_text("\n".join(lines) + "\n")


def expected(unity, pole):
    """Margin of gain(unity, pole), from where its magnitude is one."""
    crossing = pole * np.sqrt((np.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    return 90.0 - np.degrees(np.arctan(crossing / pole))


def write_all(folder, poles):
    for (mode, light), pole in zip(dcloop_margin.CASES, poles):
        write(folder, mode, light, gain(10e3, pole))


def test_known_margins(tmp_path):
    poles = [1e9, 10e3, 1e6, 1e5, 3e4, 1e9, 1e9, 1e9]
    write_all(tmp_path, poles)
    result = dcloop_margin.margins(tmp_path)
    for case, pole in zip(dcloop_margin.CASES, poles):
        margin, _ = result[case]
        assert margin == pytest.approx(expected(10e3, pole), abs=1.5)
    assert result[("track", "amb5")][0] == pytest.approx(51.8, abs=1.0)


@pytest.mark.parametrize("poles", [[1e9] * 7 + [10e3], [10e3] + [1e9] * 7, [1e9] * 3 + [10e3] + [1e9] * 4])
def test_least_margin_is_printed_whichever_case_holds_it(tmp_path, monkeypatch, capsys, poles):
    write_all(tmp_path, poles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcloop_margin.main() == 0
    out = capsys.readouterr().out
    least = float(out.split("pm_deg = ")[1].split()[0])
    assert least == pytest.approx(51.8, abs=1.0)


def test_positive_feedback_fails(tmp_path, monkeypatch):
    write_all(tmp_path, [1e9] * 8)
    write(tmp_path, "track", "dark", -gain(10e3, 1e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcloop_margin.main() == 1


def test_unsettled_operating_point_fails(tmp_path, monkeypatch, capsys):
    # a saturated stage: the gain at 1 Hz is 2 and it crosses one at ~2 Hz
    write_all(tmp_path, [1e9] * 8)
    write(tmp_path, "track", "amb100", gain(2.0, 1e9, dc=2.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcloop_margin.main() == 1
    assert "not the settled loop" in capsys.readouterr().err


def test_missing_case_fails(tmp_path, monkeypatch):
    write_all(tmp_path, [1e9] * 8)
    (tmp_path / "loop_acquire_amb100.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcloop_margin.main() == 1


def test_garbled_table_fails(tmp_path, monkeypatch):
    write_all(tmp_path, [1e9] * 8)
    (tmp_path / "loop_track_dark.txt").write_text("frequency tt_re tt_im\n1 2 x\n3 4 5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcloop_margin.main() == 1


def test_margin_read_modulo_360():
    from meas.dcloop_margin import wrap_margin
    # a phase that rose to +208 deg at the crossing is -152 deg: 28 deg left
    assert abs(wrap_margin(388.0) - 28.0) < 1e-9
    assert abs(wrap_margin(61.4) - 61.4) < 1e-9
    assert abs(wrap_margin(-10.0) + 10.0) < 1e-9


def test_acquire_ratio_is_the_crossing_at_100u_over_the_dark(tmp_path, monkeypatch, capsys):
    write_all(tmp_path, [1e9] * 8)
    write(tmp_path, "acquire", "dark", gain(10e3, 1e9))
    write(tmp_path, "acquire", "amb100", gain(30e3, 1e9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcloop_margin.main() == 0
    out = capsys.readouterr().out
    assert float(out.split("acquire_ratio = ")[1].split()[0]) == pytest.approx(3.0, rel=0.02)
