from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from meas import prbs, rxd_stimulus


def test_record_starts_at_the_mean_and_settles_on_each_bit():
    points = rxd_stimulus.bits_points([1, 0, 0, 1], 0.5, bit_ns=20, edge_ns=2, t0_ns=100)
    assert points[0] == (0.0, 0.5)
    # leaves the mean 1 ns before the grid, bit 0 high, falls at 120 ns, rises at 160 ns
    assert points[1] == pytest.approx((99e-9, 0.5))
    assert points[2] == pytest.approx((101e-9, 1.0))
    assert points[3] == pytest.approx((119e-9, 1.0))
    assert points[4] == pytest.approx((121e-9, 0.0))
    assert points[5] == pytest.approx((159e-9, 0.0))
    assert points[6] == pytest.approx((161e-9, 1.0))
    assert points[-1] == pytest.approx((180e-9, 1.0))


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [0.5]])
def test_bad_bits_refused(bits):
    with pytest.raises(ValueError):
        rxd_stimulus.bits_points(bits, 0.5)


def test_envelope_phases():
    times = rxd_stimulus.envelope_times(start_ns=100, ramp_ns=1000, hold_ns=50, rest_ns=200,
                                        step_hold_ns=300, edge_ns=2)
    assert times["ramp_top"] == pytest.approx(1.1e-6)
    assert times["ramp_end"] == pytest.approx(2.15e-6)
    assert times["step"] == pytest.approx(2.35e-6)
    assert rxd_stimulus.envelope_at(rxd_stimulus.envelope_times()["ramp_top"]) == pytest.approx(1.0)
    middle = 0.5 * (rxd_stimulus.envelope_times()["ramp_start"] + rxd_stimulus.envelope_times()["ramp_top"])
    assert rxd_stimulus.envelope_at(middle) == pytest.approx(0.5)


def test_envelope_refuses_an_empty_phase():
    with pytest.raises(ValueError):
        rxd_stimulus.envelope_times(rest_ns=0)


def test_sigdet_bits_outlast_the_envelope():
    bits = rxd_stimulus.sigdet_bits()
    end = rxd_stimulus.T0_NS + bits.size * rxd_stimulus.BIT_NS
    assert end * 1e-9 >= rxd_stimulus.envelope_times()["end"]


def test_noise_is_seeded():
    first = rxd_stimulus.noise_points(seed=1, length_ns=100)
    again = rxd_stimulus.noise_points(seed=1, length_ns=100)
    other = rxd_stimulus.noise_points(seed=2, length_ns=100)
    assert first == again
    assert first != other


def test_noise_density_is_one_per_root_hertz():
    step = 1e-9
    points = rxd_stimulus.noise_points(seed=5, step_ns=1.0, length_ns=200000.0)
    values = np.array([value for _, value in points])
    # the PWL source interpolates linearly: resample it finely before the estimate
    fine = np.interp(np.arange(0, values.size - 1, 0.25), np.arange(values.size), values)
    frequency, density = signal.welch(fine, fs=4 / step, nperseg=8192)
    low = (frequency > 1e6) & (frequency < 30e6)
    assert np.mean(density[low]) == pytest.approx(1.0, rel=0.1)


def test_noise_refuses_a_record_without_steps():
    with pytest.raises(ValueError):
        rxd_stimulus.noise_points(step_ns=1.0, length_ns=0.5)


@pytest.mark.parametrize("name", ["sigdet_ramp.inc", "dark_noise.inc", "frame_end_noise.inc"])
def test_includes_match_generator(tmp_path, name):
    rxd_stimulus.write_includes(tmp_path)
    committed = (prbs.Path(__file__).resolve().parent.parent / "benches" / name).read_text()
    assert (tmp_path / name).read_text() == committed


def test_frame_end_noise_covers_the_record():
    points = rxd_stimulus.noise_points(length_ns=rxd_stimulus.frame_end_ns())
    stimulus = prbs.stimulus("frame_end")
    assert points[-1][0] == pytest.approx((stimulus.end_ns + stimulus.tail_ns) * 1e-9)


def test_noise_table_reads_back_without_a_trailing_comma():
    points = rxd_stimulus.noise_points(length_ns=20.0)
    lines = rxd_stimulus.table_lines("bnoise", "noise", points)
    assert lines[0] == "bnoise noise 0 v = pwl(time,"
    assert lines[-1].endswith(")") and not lines[-1].endswith(",)")
    numbers = " ".join(line.lstrip("+").strip(" ,)") for line in lines[1:]).replace(",", " ").split()
    values = np.array([float(number) for number in numbers]).reshape(-1, 2)
    assert np.allclose(values[:, 0], [t for t, _ in points], atol=1e-14)
    assert np.allclose(values[:, 1], [v for _, v in points], rtol=1e-5)


def test_dark_noise_include_is_a_table():
    text = rxd_stimulus.include_text("* title", ("bnoise", "noise", rxd_stimulus.noise_points(length_ns=20.0)),
                                     table=True)
    assert "bnoise noise 0 v = pwl(time," in text
    assert " pwl(\n" not in text


def test_sigdet_bench_outlasts_the_envelope():
    deck = (Path(__file__).resolve().parents[1] / "benches" / "sigdet.sp").read_text()
    stops = [line.split()[2] for line in deck.splitlines() if line.startswith("tran ")]
    assert len(stops) == 1 and stops[0].endswith("u")
    assert float(stops[0][:-1]) * 1e-6 >= rxd_stimulus.envelope_times()["end"]
