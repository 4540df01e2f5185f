from pathlib import Path

import numpy as np
import pytest

from meas import prbs
from model import card, records

CARD = Path(__file__).resolve().parent / "cases" / "records" / "model_params_tt.inc"
UI = prbs.BIT_NS * 1e-9
T0 = prbs.LEAD_NS * 1e-9


def nrz_record(path, bits, high, low, delay=5e-9, step=0.1e-9, tail_bits=2):
    time = np.arange(0, T0 + (len(bits) + tail_bits) * UI, step)
    index = np.floor((time - T0 - delay) / UI).astype(int)
    inside = (index >= 0) & (index < len(bits))
    level = np.where(inside, bits[np.clip(index, 0, len(bits) - 1)], 0)
    volts = np.where(level == 1, high, low)
    rows = "\n".join(f"{t:.9e} {v:.6e}" for t, v in zip(time, volts))
    Path(path).write_text(" time vdiff\n" + rows + "\n")


def zt_record(path, zt_ohm, idc, frequency=1e6):
    Path(path).write_text(f" frequency zt_ohm idc\n {frequency:.6e} {zt_ohm:.6e} {idc:.6e}\n")


@pytest.fixture
def parameters():
    return card.parameters()


# model card arguments

@pytest.mark.parametrize("pairs", [[str(CARD)], [f"tt={CARD}", f"tt={CARD}"], [], ["tt="]])
def test_card_arguments_refused(parameters, pairs):
    with pytest.raises(records.RecordError):
        records.read_cards(pairs, parameters)


# records

def test_zt_record_known(tmp_path):
    zt_record(tmp_path / "zt.txt", 3.3e4, 10e-6)
    zt, idc = records.record_zt(tmp_path / "zt.txt")
    assert zt == pytest.approx(3.3e4)
    assert idc == pytest.approx(10e-6)


@pytest.mark.parametrize("text", [
    " frequency zt_ohm idc\n 2e6 3.3e4 0\n",
    " frequency zt_ohm idc\n 1e6 0 0\n",
    " frequency zt_ohm idc\n 1e6 3.3e4\n",
    " frequency zt_ohm idc\n 1e6 lots 0\n",
    " frequency zt idc\n 1e6 3.3e4 0\n",
    " frequency zt_ohm idc\n 1e6 3.3e4 0\n 2e6 3.0e4 0\n",
])
def test_garbled_zt_record_refused(tmp_path, text):
    (tmp_path / "zt.txt").write_text(text)
    with pytest.raises(records.RecordError):
        records.record_zt(tmp_path / "zt.txt")


def test_missing_zt_record_refused(tmp_path):
    with pytest.raises(records.RecordError):
        records.record_zt(tmp_path / "zt.txt")


def test_eye_record_known(tmp_path):
    bits = prbs.sequence()
    nrz_record(tmp_path / "eye.txt", bits, 0.15, -0.05)
    opening, delay = records.record_eye(tmp_path / "eye.txt", bits)
    assert opening == pytest.approx(0.20, abs=1e-6)
    assert 5e-9 < delay < 5e-9 + UI


def test_inverted_eye_record_is_negative(tmp_path):
    bits = prbs.sequence()
    nrz_record(tmp_path / "eye.txt", bits, -0.1, 0.1)
    opening, _ = records.record_eye(tmp_path / "eye.txt", bits)
    assert opening < -0.1


def test_short_eye_record_refused(tmp_path):
    bits = prbs.sequence()
    nrz_record(tmp_path / "eye.txt", bits[:200], 0.1, -0.1)
    with pytest.raises(records.RecordError):
        records.record_eye(tmp_path / "eye.txt", bits)


def test_garbled_eye_record_refused(tmp_path):
    (tmp_path / "eye.txt").write_text(" time vdiff\n0 0\n1e-9 zero\n")
    with pytest.raises(records.RecordError):
        records.record_eye(tmp_path / "eye.txt", prbs.sequence())
    with pytest.raises(records.RecordError):
        records.record_eye(tmp_path / "none.txt", prbs.sequence())


def test_photocurrent_edges_and_hold():
    lines = records.photocurrent([0, 1, 1, 0, 1], 5e-6)
    points = [tuple(float(field) for field in line.split()) for line in lines]
    assert points[1] == pytest.approx((119e-9, 0.0))
    assert points[2] == pytest.approx((121e-9, 5e-6))
    # last bit held one bit past its end
    assert points[-1] == pytest.approx((records.stop_time(5), 5e-6))
    assert records.stop_time(5) == pytest.approx(220e-9)


# sensitivity and ambient figures

def test_first_below():
    assert records.first_below([0, 10, 20], [100, 90, 70], 80) == pytest.approx(15)
    assert records.first_below([0, 10, 20], [100, 90, 85], 80) is None
    assert records.first_below([0, 10, 20], [70, 90, 85], 80) == 0


def test_sensitivity_summary_known():
    levels = [1, 2, 5, 10, 20, 50]
    zt, isi = 30e3, 0.8
    eyes = [min(isi * zt * level * 1e-6, 0.24) for level in levels]
    summary = records.sensitivity_summary(levels, eyes, zt, 20.0)
    assert summary["isi"] == pytest.approx(0.8)
    assert summary["needed_na"] == pytest.approx(280)
    assert summary["sensitivity_na"] == pytest.approx(350)
    assert summary["zt_dbohm"] == pytest.approx(89.54, abs=0.01)
    # eye per uA 1, 1, 1, 1, 0.5, 0.2 of the low end's
    assert summary["half_slope_ua"] == pytest.approx(20)
    assert summary["greatest_ua"] == 10
    assert summary["greatest_mv"] == pytest.approx(240)
    assert summary["closed_ua"] is None


def test_sensitivity_summary_closing_and_inverted():
    levels = [1, 2, 5, 10]
    closing = records.sensitivity_summary(levels, [0.03, 0.06, 0.01, -0.02], 30e3, 20.0)
    assert closing["sensitivity_na"] == pytest.approx(280)
    assert closing["greatest_ua"] == 2
    assert closing["closed_ua"] == 10
    inverted = records.sensitivity_summary(levels, [-0.03, -0.06, -0.15, -0.3], 30e3, 20.0)
    assert inverted["sensitivity_na"] is None
    assert inverted["closed_ua"] == 1


def test_sensitivity_summary_needs_a_linear_low_end():
    summary = records.sensitivity_summary([1, 2], [0.03, 0.04], 30e3, 20.0)
    assert summary["linear"] is False
    assert summary["sensitivity_na"] is None


def test_ambient_summary_known():
    dc = [0, 10, 20, 30]
    zt = [30e3, 30e3 / 10 ** (2 / 20), 30e3 / 10 ** (4 / 20), 30e3 / 10 ** (6 / 20)]
    summary = records.ambient_summary(dc, zt, [0.3, 0.2, 0.1, 0.05])
    assert summary["zt_dbohm"] == pytest.approx(89.54, abs=0.01)
    assert summary["zt_3db_ua"] == pytest.approx(15)
    assert summary["eye_limit_ua"] == pytest.approx(24)
    assert summary["eye_end_mv"] == pytest.approx(50)


def values_table(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_noise_read_from_values(tmp_path):
    path = tmp_path / "values.csv"
    values_table(path, ["noise,tt cd=2p,16.0753,nA rms,schematic",
                        "noise,fast cd=2p,17.5725,nA rms,schematic",
                        "noise_stretch,tt cd=2p,1,nA rms,schematic"])
    assert records.read_noise(path, ["fast", "tt"]) == pytest.approx({"tt": 16.0753, "fast": 17.5725})


@pytest.mark.parametrize("lines", [
    ["noise,tt cd=2p,16.0753,nA rms,schematic"],
    ["noise,tt cd=2p,16.0753,uA rms,schematic", "noise,fast cd=2p,17.5,nA rms,schematic"],
    ["noise,tt cd=2p,sixteen,nA rms,schematic", "noise,fast cd=2p,17.5,nA rms,schematic"],
    ["noise,tt cd=2p,16,nA rms,schematic", "noise,tt cd=2p,16,nA rms,schematic",
     "noise,fast cd=2p,17.5,nA rms,schematic"],
])
def test_noise_garbled_or_missing_refused(tmp_path, lines):
    path = tmp_path / "values.csv"
    values_table(path, lines)
    with pytest.raises(records.RecordError):
        records.read_noise(path, ["tt", "fast"])
    with pytest.raises(records.RecordError):
        records.read_noise(tmp_path / "none.csv", ["tt"])


def transistor_runs(folder, points_ua):
    bits = prbs.sequence()
    for point in points_ua:
        run = folder / f"tt_idc_{point:g}u"
        run.mkdir(parents=True)
        zt_record(run / "zt.txt", 30e3 - 500 * point, point * 1e-6)
        nrz_record(run / "prbs.txt", bits, 0.3 - 0.005 * point, 0.0)


def test_transistor_runs_known(tmp_path):
    transistor_runs(tmp_path, records.CHECK_UA)
    runs = records.read_transistor_runs(tmp_path)
    assert sorted(runs) == list(records.CHECK_UA)
    assert runs[25][0] == pytest.approx(17.5e3)
    assert runs[10][1] == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("points", [(0, 10, 25), (0, 10, 25, 50, 40)])
def test_transistor_runs_missing_or_extra_refused(tmp_path, points):
    transistor_runs(tmp_path, points)
    with pytest.raises(records.RecordError):
        records.read_transistor_runs(tmp_path)


def test_transistor_run_without_eye_refused(tmp_path):
    transistor_runs(tmp_path, records.CHECK_UA)
    (tmp_path / "tt_idc_25u" / "prbs.txt").unlink()
    with pytest.raises(records.RecordError):
        records.read_transistor_runs(tmp_path)


# simulation

def test_deck_runs_clean(tmp_path):
    template = tmp_path / "clean.sp"
    template.write_text("* clean\nv1 a 0 $VOLTS\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    records.run_deck(template, tmp_path / "run", CARD, {"VOLTS": "1"})
    assert "v1 a 0 1" in (tmp_path / "run" / "deck.sp").read_text()


@pytest.mark.parametrize("deck, tokens", [
    ("* missing include\n.include none.inc\n.control\nop\n.endc\n.end\n", {}),
    ("* warning\nv1 a 0 1\nr1 a 0 rm 1k\n.model rm r (bogus=1)\n.control\nop\n.endc\n.end\n", {}),
    ("* unfilled\nv1 a 0 $VOLTS\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", {}),
])
def test_failed_deck_refused(tmp_path, deck, tokens):
    template = tmp_path / "deck.sp"
    template.write_text(deck)
    with pytest.raises(records.RecordError):
        records.run_deck(template, tmp_path / "run", CARD, tokens)


def test_main_fails_on_missing_card(tmp_path, capsys):
    assert records.main(["prbs15", "--out", str(tmp_path), f"tt={tmp_path / 'none.inc'}"]) == 1
    assert "none.inc" in capsys.readouterr().err


def test_main_sensitivity_needs_noise(tmp_path):
    assert records.main(["sensitivity", "--out", str(tmp_path), f"tt={CARD}"]) == 1
