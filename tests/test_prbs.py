import numpy as np
import pytest

from meas import prbs


def test_period_and_balance():
    bits = prbs.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_longest_runs():
    runs = longest_runs(prbs.prbs7(127 * 2))
    assert runs[1] == 7 and runs[0] == 6


def test_zero_seed_refused():
    with pytest.raises(ValueError):
        prbs.prbs7(10, seed=0)


def test_edges_centred_on_bit_boundaries():
    points = prbs.pwl_points([0, 1, 1, 0], bit_ns=20, edge_ns=2, lead_ns=100, i_on=10e-6)
    # rise of bit 1 straddles 120 ns, fall of bit 3 straddles 160 ns
    assert (119e-9, 0.0) == pytest.approx(points[1])
    assert (121e-9, 10e-6) == pytest.approx(points[2])
    assert (159e-9, 10e-6) == pytest.approx(points[3])
    assert (161e-9, 0.0) == pytest.approx(points[4])


@pytest.mark.parametrize("name, overload", [("prbs7.inc", False), ("overload.inc", True)])
def test_include_matches_generator(tmp_path, name, overload):
    target = tmp_path / name
    prbs.write_include(target, overload)
    committed = (prbs.Path(__file__).resolve().parent.parent / "benches" / name).read_text()
    assert target.read_text() == committed


def longest_runs(bits):
    runs = {0: 0, 1: 0}
    length, previous = 0, None
    for bit in bits:
        length = length + 1 if bit == previous else 1
        previous = bit
        runs[bit] = max(runs[bit], length)
    return runs


def test_prbs15_period_and_balance():
    period = 2**15 - 1
    bits = prbs.prbs15(2 * period)
    assert np.array_equal(bits[:period], bits[period:])
    assert bits[:period].sum() == 2**14
    # no shorter period: 32767 = 7 * 31 * 151
    for divisor in (7, 31, 151):
        shift = period // divisor
        assert not np.array_equal(bits[:period - shift], bits[shift:period])


def test_prbs15_recurrence_and_runs():
    bits = prbs.prbs15(2**15 - 1 + 15)
    # all-ones seed: its newest bit, then fourteen new zeros
    assert list(bits[:16]) == [1] + [0] * 14 + [1]
    # each bit after the seed is bit[k-15] xor bit[k-14]
    assert np.array_equal(bits[15:], bits[:-15] ^ bits[1:-14])
    # the run of fifteen ones wraps round the period's end
    runs = longest_runs(prbs.prbs15(2 * (2**15 - 1)))
    assert runs[1] == 15 and runs[0] == 14


def test_prbs15_zero_seed_refused():
    with pytest.raises(ValueError):
        prbs.prbs15(10, seed=0)
    with pytest.raises(ValueError):
        prbs.prbs15(10, seed=1 << 15)


@pytest.mark.parametrize("name", sorted(prbs.STIMULI))
def test_stimulus_include_matches_generator(tmp_path, name):
    target = tmp_path / f"{name}.inc"
    prbs.write_stimulus(target, name)
    committed = (prbs.Path(__file__).resolve().parent.parent / "benches" / f"{name}.inc").read_text()
    assert target.read_text() == committed


def test_lead_holds_the_mean():
    bits = prbs.prbs7(127)
    points = prbs.pwl_points(bits, start=prbs.mean_level(bits))
    assert points[0][1] == pytest.approx(64 / 127 * prbs.I_ON)
    stimulus = prbs.stimulus("data")
    first = stimulus.lines()[3].split()
    assert float(first[2]) == pytest.approx(64 / 127, abs=1e-4)
    judged = stimulus.bits[stimulus.judge_from:]
    assert judged.size == 254 and np.array_equal(judged[:127], judged[127:])


def test_unknown_stimulus_refused():
    with pytest.raises(KeyError):
        prbs.stimulus("nostimulus")


def test_delay_moves_the_bit_grid():
    stimulus = prbs.Stimulus("delayed", count=10, delay_ns=1000.0)
    assert stimulus.t0_ns == pytest.approx(1000.0 + prbs.LEAD_NS)
    assert stimulus.lines()[-1].endswith(" td=1000n")
    assert prbs.Stimulus("plain", count=10).lines()[-1] == "+ )"


def test_frame_end_starts_and_ends_in_the_dark():
    stimulus = prbs.stimulus("frame_end")
    lines = stimulus.lines()
    points = [tuple(float(field) for field in line[1:].split())
              for line in lines if line.startswith("+ ") and line != "+ )"]
    # the dark until the first bit's edge, which straddles t0
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx(((stimulus.t0_ns - 1) * 1e-9, 0.0))
    # the last bit is a one; the dark from one edge after its end
    assert stimulus.bits[-1] == 1
    end = stimulus.end_ns * 1e-9
    assert points[-3] == pytest.approx((end - 1e-9, 1.0))
    assert points[-2] == pytest.approx((end + 1e-9, 0.0))
    assert points[-1] == pytest.approx((end + stimulus.tail_ns * 1e-9, 0.0))
    assert stimulus.tail_ns >= 5000
