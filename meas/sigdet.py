"""Signal-detector levels from the rxd record of the sigdet bench.

Post script: python3 -m meas.sigdet reads sigdet.txt (columns time, rxd,
amplitude, the PRBS amplitude in uA, and det, the detector's own output) in
$SIGNOFF_DIR, with the logic threshold at half of $SIGNOFF_VDD. rxd is held
low until the detector asserts, so its first edge on the rising ramp marks
the assert level and its last edge before the step the level where rxd
stops; the first edge after the step gives the attack time. The
hysteresis is read on det, since rxd can stop before the detector releases
once the signal is too small for the decision.
"""

import os
import sys

import numpy as np

from meas import rxd_stimulus
from meas.rxd import edge_times
from meas.waveform import WaveformError, read_table


def detector_levels(time, volts, amplitude, threshold, ramp_start, ramp_top, ramp_end, step):
    """(assert, deassert, attack): the amplitude at the first rxd edge of the
    rising ramp, the amplitude at the last edge of the falling ramp, and the
    time from the step to the first edge after it.

    An edge before the ramp starts or while the amplitude rests at zero (rxd
    not held low without a signal), no edge on the rising ramp, or none after
    the step is an error.
    """
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.size != time.size:
        raise ValueError("amplitude and time must have the same length")
    if not ramp_start < ramp_top < ramp_end < step < time[-1]:
        raise ValueError("the record must hold the ramp and the step in order")
    edges, _ = edge_times(time, volts, threshold)
    if np.any(edges < ramp_start):
        raise ValueError("rxd moved before the signal started")
    if np.any((edges > ramp_end) & (edges < step)):
        raise ValueError("rxd moved with no signal after the ramp: the detector did not deassert")
    rising = edges[edges <= ramp_top]
    if rising.size == 0:
        raise ValueError("the detector never asserted on the rising ramp")
    falling = edges[(edges > ramp_top) & (edges <= ramp_end)]
    if falling.size == 0:
        raise ValueError("no rxd edge on the falling ramp")
    after_step = edges[edges >= step]
    if after_step.size == 0:
        raise ValueError("the detector never asserted after the step")
    on_level = float(np.interp(rising[0], time, amplitude))
    off_level = float(np.interp(falling[-1], time, amplitude))
    return on_level, off_level, float(after_step[0] - step)


def detector_state_levels(time, det, amplitude, threshold, ramp_start, ramp_top, ramp_end):
    """(on, off): the amplitude where det first rises on the rising ramp and
    where it last falls on the falling ramp.

    det high before the ramp, never rising on the rising ramp, or still high
    at the end of the falling ramp is an error.
    """
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if amplitude.size != time.size:
        raise ValueError("amplitude and time must have the same length")
    if not ramp_start < ramp_top < ramp_end <= time[-1]:
        raise ValueError("the record must hold the ramp in order")
    edges, sense = edge_times(time, det, threshold)
    if np.interp(ramp_start, time, det) > threshold or np.any(edges < ramp_start):
        raise ValueError("det was high before the signal started")
    rising = edges[(sense > 0) & (edges <= ramp_top)]
    if rising.size == 0:
        raise ValueError("det never rose on the rising ramp")
    if np.interp(ramp_end, time, det) > threshold:
        raise ValueError("det still high at the end of the falling ramp")
    falling = edges[(sense < 0) & (edges > rising[0]) & (edges <= ramp_end)]
    if falling.size == 0:
        raise ValueError("det never fell on the falling ramp")
    return (float(np.interp(rising[0], time, amplitude)),
            float(np.interp(falling[-1], time, amplitude)))


def main(argv):
    if argv:
        print("usage: python3 -m meas.sigdet", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise ValueError("SIGNOFF_VDD is not set")
        table = read_table(os.path.join(folder, "sigdet.txt"), ["time", "rxd", "amplitude", "det"])
        times = rxd_stimulus.envelope_times()
        on_level, off_level, attack = detector_levels(
            table["time"], table["rxd"], table["amplitude"], 0.5 * float(text),
            times["ramp_start"], times["ramp_top"], times["ramp_end"], times["step"])
        det_on, det_off = detector_state_levels(
            table["time"], table["det"], table["amplitude"], 0.5 * float(text),
            times["ramp_start"], times["ramp_top"], times["ramp_end"])
    except (WaveformError, ValueError) as error:
        print(f"sigdet: {error}", file=sys.stderr)
        return 1
    print(f"sigdet_assert_ua = {on_level:.4g}")
    print(f"sigdet_deassert_ua = {off_level:.4g}")
    print(f"sigdet_det_on_ua = {det_on:.4g}")
    print(f"sigdet_det_off_ua = {det_off:.4g}")
    print(f"sigdet_hysteresis_db = {20 * np.log10(det_on / det_off):.4g}")
    print(f"sigdet_attack_ns = {attack * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
