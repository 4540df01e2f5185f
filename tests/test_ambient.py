import pytest

from meas import ambient, prbs


def test_start_is_the_dc_plus_the_mean():
    points = ambient.ambient_points([1, 0, 0, 0], i_ambient=100e-6, i_on=10e-6)
    assert points[0] == (0.0, pytest.approx(102.5e-6))


def test_levels_follow_the_bits_in_order():
    points = ambient.ambient_points([0, 1], i_ambient=100e-6, i_on=10e-6)
    currents = [current for _, current in points]
    first_zero = currents.index(pytest.approx(100e-6))
    first_one = currents.index(pytest.approx(110e-6))
    assert first_zero < first_one
    assert currents[-1] == pytest.approx(110e-6)


def test_the_mean_does_not_overflow_on_a_long_sequence():
    points = ambient.ambient_points(prbs.sequence())
    assert points[0][1] == pytest.approx(100e-6 + 10e-6 * 128 / 254)


def test_no_bits_fails():
    with pytest.raises(ValueError):
        ambient.ambient_points([])


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ambient.main(["--eye"]) == 1
