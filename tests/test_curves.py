import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas import prbs
from meas.waveform import WaveformError

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "curves.py"
spec = importlib.util.spec_from_file_location("curves", SCRIPT)
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

R_DBOHM = 90.0
POLE_HZ = {"1p": 200e6, "2p": 100e6, "3p": 66e6}


def wrdata(path, names, *columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


def one_pole_db(freq, pole):
    return R_DBOHM - 10 * np.log10(1 + (freq / pole) ** 2)


def netlists(out, core="extracted"):
    folder = out / "netlists"
    folder.mkdir(parents=True)
    if core == "extracted":
        (folder / "tia_pair.spice").write_text("* tia_pair, extracted by Magic\n")
    else:
        (folder / "tia_pair.schematic.spice").write_text("* tia_pair\n")
    for cell in ("bias", "postamp", "buffer"):
        (folder / f"{cell}.schematic.spice").write_text(f"* {cell}\n")


def synthetic_runs(runs):
    freq = np.logspace(4, np.log10(2e9), 213)
    for corner in curves.CORNERS:
        for cd, pole in POLE_HZ.items():
            wrdata(runs / "ac/spec/ac" / f"{corner}_cd_{cd}" / "ac.txt", ["frequency", "zt"],
                   freq, one_pole_db(freq, pole))
        nfreq = np.logspace(5, np.log10(35e6), 102)
        wrdata(runs / "noise/spec/noise" / f"{corner}_cd_2p" / "noise.txt",
               ["frequency", "inoise_spectrum"], nfreq, np.full(nfreq.size, 3e-12))
    wrdata(runs / "prbs/spec/prbs/tt/prbs.txt", ["time", "vdiff"], *nrz(0.3))
    for name in ("ac", "noise", "prbs"):
        netlists(runs / name)


def nrz(amplitude, step=0.5e-9, tau=1e-9):
    """The PRBS bits through one RC pole, in volts."""
    bits = prbs.sequence()
    time = np.arange(0.0, 5.2e-6, step)
    slot = np.floor((time - prbs.LEAD_NS * 1e-9) / (prbs.BIT_NS * 1e-9)).astype(int)
    level = np.where((slot >= 0) & (slot < bits.size), bits[np.clip(slot, 0, bits.size - 1)], 0)
    volts = np.zeros_like(time)
    decay = np.exp(-step / tau)
    for k in range(1, time.size):
        volts[k] = volts[k - 1] * decay + amplitude * level[k] * (1 - decay)
    return time, volts


def test_3db_of_one_pole():
    freq = np.logspace(4, 9, 201)
    f3, level = curves.corner_3db(freq, one_pole_db(freq, 100e6))
    assert f3 == pytest.approx(100e6, rel=0.01)
    assert level == pytest.approx(R_DBOHM - 3, abs=0.01)


def test_3db_of_a_rising_curve_fails():
    freq = np.logspace(4, 9, 201)
    with pytest.raises(curves.CurveError):
        curves.corner_3db(freq, 2 * R_DBOHM - one_pole_db(freq, 100e6))


def test_eye_of_a_known_record():
    time, volts = nrz(0.3)
    eye, delay, low_one, high_zero = curves.eye_marks(time, volts, "nrz")
    assert eye == pytest.approx(0.3, abs=0.003)
    assert high_zero == pytest.approx(0.0, abs=0.003)
    inverted = curves.eye_marks(time, -volts, "nrz")[0]
    assert inverted < 0


def test_source_names_the_netlists(tmp_path):
    netlists(tmp_path / "e")
    netlists(tmp_path / "s", core="schematic")
    assert curves.source(tmp_path / "e") == "TIA core extracted, other blocks schematic"
    assert curves.source(tmp_path / "s") == "TIA core schematic, other blocks schematic"
    with pytest.raises(curves.CurveError):
        curves.source(tmp_path / "absent")


def test_synthetic_runs_plot(tmp_path):
    runs, doc = tmp_path / "curves", tmp_path / "doc"
    synthetic_runs(runs)
    doc.mkdir()
    assert curves.main(["transistors", str(runs), str(doc)]) == 0
    for name in ("zt_frequency", "noise_density", "eye_tt"):
        image = curves.plt.imread(doc / f"{name}.png")
        assert image.shape[:2] == (500, 800)


def test_synthetic_model_run_plots(tmp_path):
    out, doc = tmp_path / "model", tmp_path / "doc"
    freq = np.logspace(4, np.log10(2e9), 213)
    for corner in curves.CORNERS:
        folder = out / "spec/model" / f"{corner}_cd_2p"
        wrdata(folder / "ac_transistors.txt", ["frequency", "zt"], freq, one_pole_db(freq, 100e6))
        wrdata(folder / "ac_model.txt", ["frequency", "zt"], freq, one_pole_db(freq, 95e6))
    netlists(out)
    doc.mkdir()
    assert curves.main(["model", str(out), str(doc)]) == 0
    assert (doc / "model_vs_transistors.png").stat().st_size > 0


def test_missing_record_fails(tmp_path, capsys):
    runs, doc = tmp_path / "curves", tmp_path / "doc"
    synthetic_runs(runs)
    doc.mkdir()
    (runs / "ac/spec/ac/slow_hot_cd_3p/ac.txt").unlink()
    assert curves.main(["transistors", str(runs), str(doc)]) == 1
    assert "slow_hot_cd_3p/ac.txt: no such file" in capsys.readouterr().err


def test_missing_model_record_fails(tmp_path, capsys):
    out = tmp_path / "model"
    netlists(out)
    assert curves.main(["model", str(out), str(tmp_path)]) == 1
    assert "no such run folder" in capsys.readouterr().err


def test_garbled_record_fails(tmp_path):
    runs = tmp_path / "curves"
    synthetic_runs(runs)
    record = runs / "noise/spec/noise/fast_cd_2p/noise.txt"
    lines = record.read_text().split("\n")
    lines[40] = lines[40].replace("e-12", "e-1x")
    record.write_text("\n".join(lines))
    with pytest.raises(WaveformError):
        curves.plot_noise(runs / "noise", tmp_path / "noise.png")
    assert curves.main(["transistors", str(runs), str(tmp_path)]) == 1


def test_short_records_fail(tmp_path):
    runs = tmp_path / "curves"
    synthetic_runs(runs)
    record = runs / "ac/spec/ac/tt_cd_1p/ac.txt"
    record.write_text("\n".join(record.read_text().split("\n")[:10]))
    with pytest.raises(WaveformError):
        curves.plot_zt(runs / "ac", tmp_path / "zt.png")
    time, volts = nrz(0.3)
    keep = time < 4e-6
    wrdata(runs / "prbs/spec/prbs/tt/prbs.txt", ["time", "vdiff"], time[keep], volts[keep])
    with pytest.raises(curves.CurveError):
        curves.plot_eye(runs / "prbs", tmp_path / "eye.png")


def test_wrong_column_fails(tmp_path):
    out = tmp_path / "model"
    freq = np.logspace(4, 9, 100)
    for corner in curves.CORNERS:
        folder = out / "spec/model" / f"{corner}_cd_2p"
        wrdata(folder / "ac_transistors.txt", ["frequency", "zt"], freq, one_pole_db(freq, 1e8))
        wrdata(folder / "ac_model.txt", ["frequency", "vout"], freq, one_pole_db(freq, 1e8))
    netlists(out)
    assert curves.main(["model", str(out), str(tmp_path)]) == 1
