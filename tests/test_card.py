from pathlib import Path

import pytest

from model import card

CARD = Path(__file__).resolve().parent / "cases" / "records" / "model_params_tt.inc"


@pytest.fixture
def parameters():
    return card.parameters()


def test_typed_card_reads(parameters):
    values = card.read(CARD, parameters)
    assert set(values) == set(parameters)
    assert values["r_f"] == pytest.approx(12.2e3)
    assert values["gm"] * values["r_out"] == pytest.approx(17)
    assert values["f_pa"] == pytest.approx(600e6)
    assert values["c_in"] == pytest.approx(0.3e-12)
    assert values["v_os"] == pytest.approx(-9e-3)


@pytest.mark.parametrize("text, value", [
    ("12.2k", 12.2e3), ("600meg", 600e6), ("0.3p", 0.3e-12), ("2pF", 2e-12),
    ("-9m", -9e-3), ("4e-24", 4e-24), ("1.8", 1.8), ("20F", 20e-15)])
def test_spice_numbers(text, value):
    assert card.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["k12", "", "1.2.3", "abc", "2 pF"])
def test_spice_number_refused(text):
    with pytest.raises(card.CardError):
        card.spice_number(text)


def test_written_card_reads_back(tmp_path, parameters):
    values = {name: -(index + 1) * 1.5e-3 for index, name in enumerate(parameters)}
    path = tmp_path / "model_params.inc"
    card.write(path, values, parameters)
    assert card.read(path, parameters) == pytest.approx(values, rel=1e-6)


@pytest.mark.parametrize("spoil", ["missing", "unknown"])
def test_write_refuses_a_wrong_set(tmp_path, parameters, spoil):
    values = {name: 1.0 for name in parameters}
    if spoil == "missing":
        del values["a_pa"]
    else:
        values["a_pb"] = 1.0
    with pytest.raises(card.CardError):
        card.write(tmp_path / "model_params.inc", values, parameters)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("r_f=12.2k", "r_fx=12.2k"),
    lambda text: text.replace(" r_f=12.2k", ""),
    lambda text: text.replace("c_f=20f", "c_f=20f r_f=12.2k"),
    lambda text: text.replace("gm=8.5m", "gm=eight"),
    lambda text: text.replace("gm=8.5m", "gm"),
    lambda text: text.replace("regainlift_fit", "regainlift_tt"),
    lambda text: text + ".model other regainlift (gm=1m)\n",
    lambda text: "+ gm=1m\n" + text,
    lambda text: "",
])
def test_garbled_card_refused(tmp_path, parameters, change):
    path = tmp_path / "model_params.inc"
    path.write_text(change(CARD.read_text()))
    with pytest.raises(card.CardError):
        card.read(path, parameters)


def test_missing_card_refused(tmp_path, parameters):
    with pytest.raises(card.CardError):
        card.read(tmp_path / "model_params.inc", parameters)


def test_missing_model_source_refused(tmp_path):
    with pytest.raises(card.CardError):
        card.parameters(tmp_path / "none.va")
