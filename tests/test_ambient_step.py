import re

import numpy as np
import pytest

from meas import prbs, rxd

VDD = 1.8


def ambient_corners(stimulus):
    """(time s, current A) corners of the ambient PWL in the stimulus's extra lines."""
    line = next(text for text in stimulus.extra if text.startswith("iamb"))
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    numbers = [float(value.replace("u", "e-6")) for value in values]
    return list(zip(numbers[0::2], numbers[1::2]))


def logic(bits, t0, ui, delay, wrong_until=None, step=0.5e-9):
    """rxd from bits, each bit sampled right after t0 + k*ui + delay; every
    bit that starts before wrong_until is inverted."""
    time = np.arange(0, t0 + (len(bits) + 4) * ui, step)
    index = np.clip(np.floor((time - t0 - delay) / ui).astype(int), 0, len(bits) - 1)
    level = np.asarray(bits)[index].astype(float)
    if wrong_until is not None:
        starts = t0 + index * ui
        level = np.where(starts < wrong_until, 1 - level, level)
    return time, level * VDD


def test_ambient_steps_from_dark_to_100_ua_over_1_us_at_the_event():
    stimulus = prbs.stimulus("ambient_step")
    corners = ambient_corners(stimulus)
    assert corners[0] == (0.0, 0.0)
    assert corners[1] == (pytest.approx(stimulus.event_ns * 1e-9), 0.0)
    assert corners[2][0] - corners[1][0] == pytest.approx(1e-6)
    assert corners[2][1] == pytest.approx(100e-6)


def test_record_holds_the_settled_bits_after_the_event():
    stimulus = prbs.stimulus("ambient_step")
    end = (stimulus.t0_ns + stimulus.count * stimulus.bit_ns) * 1e-9
    settled = stimulus.settled_bits * stimulus.bit_ns * 1e-9
    assert end - settled > stimulus.event_ns * 1e-9 + 10e-6


@pytest.mark.parametrize("wrong_us", [3.0, 9.0])
def test_recovery_is_read_from_the_event(wrong_us):
    stimulus = prbs.stimulus("ambient_step")
    t0, ui = stimulus.t0_ns * 1e-9, stimulus.bit_ns * 1e-9
    event = stimulus.event_ns * 1e-9
    time, volts = logic(stimulus.bits, t0, ui, 8e-9, wrong_until=event + wrong_us * 1e-6)
    took = rxd.recovery(time, volts, stimulus.bits, t0, ui, VDD / 2, event,
                        stimulus.settled_bits)
    assert took == pytest.approx(wrong_us * 1e-6, abs=ui)


def test_no_recovery_in_the_record_fails():
    stimulus = prbs.stimulus("ambient_step")
    t0, ui = stimulus.t0_ns * 1e-9, stimulus.bit_ns * 1e-9
    time, volts = logic(stimulus.bits, t0, ui, 8e-9, wrong_until=1.0)
    with pytest.raises(ValueError):
        rxd.recovery(time, volts, stimulus.bits, t0, ui, VDD / 2,
                     stimulus.event_ns * 1e-9, stimulus.settled_bits)
