"""Phase margins of the offset-cancellation loop from the dcloop_loop bench.

Post script: reads loop_{track,acquire}_{dark,amb5,amb30,amb100}.txt in
$SIGNOFF_DIR, each the loop gain T at one level of DC photocurrent as real
and imaginary parts, and prints each case's margin and unity-gain
frequency, pm_deg, the least margin, and acquire_ratio, the acquire
crossing at 100 uA over that in the dark.
"""

import os
import sys

import numpy as np

from meas.loopgain import phase_margin
from meas.waveform import WaveformError, read_table

LEVELS = ["dark", "amb5", "amb30", "amb100"]

# The settled loop's gain at the sweep's first point (1 Hz) is some 500 to
# 13000 (dcloop_loop at the four corners); an operating point that is not
# the settled loop, a stage at a rail, reads 1 to 13 there and crosses one
# at a few Hz, where the margin means nothing.
MIN_LOW_GAIN = 100.0
CASES = [(mode, light) for mode in ("track", "acquire") for light in LEVELS]


def read_gain(path, mode):
    prefix = "tt" if mode == "track" else "ta"
    table = read_table(path, ["frequency", f"{prefix}_re", f"{prefix}_im"])
    return table["frequency"], table[f"{prefix}_re"] + 1j * table[f"{prefix}_im"]


def wrap_margin(margin):
    """A phase margin brought into (-180, 180] deg."""
    return 180.0 - ((180.0 - margin) % 360.0)


def margins(folder):
    """{(mode, light): (margin deg, unity-gain Hz)} of every case; fails if one can't be read."""
    result = {}
    for mode, light in CASES:
        freq, gain = read_gain(os.path.join(folder, f"loop_{mode}_{light}.txt"), mode)
        if abs(gain[0]) < MIN_LOW_GAIN:
            raise ValueError(
                f"{mode}, {light}: loop gain {abs(gain[0]):.3g} at {freq[0]:.3g} Hz is under "
                f"{MIN_LOW_GAIN:g}: the operating point is not the settled loop"
            )
        try:
            margin, unity, _ = phase_margin(freq, gain)
        except ValueError as error:
            raise ValueError(f"{mode}, {light}: {error}") from None
        # The phase at the crossing counts only modulo 360 deg: an open
        # loop whose phase has risen on its way there (a right-half-plane
        # pole inside the broken loop) would otherwise read above 180 deg.
        result[(mode, light)] = (wrap_margin(margin), unity)
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = margins(folder)
    except (WaveformError, ValueError) as error:
        print(f"dcloop_margin: {error}", file=sys.stderr)
        return 1
    for (mode, light), (margin, unity) in result.items():
        print(f"pm_{mode}_{light}_deg = {margin:.4g}")
        print(f"ugf_{mode}_{light}_khz = {unity / 1e3:.4g}")
    print(f"pm_deg = {min(margin for margin, _ in result.values()):.4g}")
    ratio = result[("acquire", "amb100")][1] / result[("acquire", "dark")][1]
    print(f"acquire_ratio = {ratio:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
