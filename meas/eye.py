"""Inner eye of the prbs bench, classified by the bits that were sent.

Post script: reads prbs.txt in $SIGNOFF_DIR and prints eye_mv.
"""

import os
import sys

import numpy as np

from meas import prbs
from meas.waveform import WaveformError, read_table

SKIP_BITS = 16
MAX_DELAY_BITS = 3.0
DELAY_STEP_NS = 0.1


def inner_eye(time, volts, bits, t0, ui, skip_bits=SKIP_BITS,
              max_delay=None, step=None):
    """Best inner eye over sampling delays from 0 to max_delay after each bit's start.

    Bit k of bits is sent over [t0 + k*ui, t0 + (k+1)*ui]. At each delay the
    eye is the lowest sample of a sent one less the highest sample of a sent
    zero, so an inverted output gives a negative eye. Returns (eye, delay).
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    bits = np.asarray(bits)
    if time.size != volts.size or time.size < 2:
        raise ValueError("time and voltage must have the same length, at least 2")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    if time[-1] < t0 + bits.size * ui:
        raise ValueError("the record ends before the last bit does")
    if max_delay is None:
        max_delay = MAX_DELAY_BITS * ui
    if step is None:
        step = DELAY_STEP_NS * 1e-9
    delays = np.arange(0.0, max_delay, step)
    best = (-np.inf, 0.0)
    for delay in delays:
        index = np.arange(skip_bits, bits.size)
        sample_times = t0 + index * ui + delay
        inside = sample_times <= time[-1]
        index, sample_times = index[inside], sample_times[inside]
        ones = bits[index] == 1
        if ones.sum() == 0 or (~ones).sum() == 0:
            continue
        samples = np.interp(sample_times, time, volts)
        eye = samples[ones].min() - samples[~ones].max()
        if eye > best[0]:
            best = (eye, delay)
    if not np.isfinite(best[0]):
        raise ValueError("the record holds no ones and zeros to compare")
    return best


def report(record, bits, t0, skip_bits, script):
    """Print eye_mv and eye_delay_ns of a record in $SIGNOFF_DIR; 1 if it can't be read."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        table = read_table(os.path.join(folder, record), ["time", "vdiff"])
        eye, delay = inner_eye(table["time"], table["vdiff"], bits, t0,
                               prbs.BIT_NS * 1e-9, skip_bits=skip_bits)
    except (WaveformError, ValueError) as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    print(f"eye_mv = {eye * 1e3:.4g}")
    print(f"eye_delay_ns = {delay * 1e9:.4g}")
    return 0


def main():
    return report("prbs.txt", prbs.sequence(), prbs.LEAD_NS * 1e-9, SKIP_BITS, "eye")


if __name__ == "__main__":
    sys.exit(main())
