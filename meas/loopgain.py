"""Loop gain and phase margin from the loop bench's two injections.

Post script: reads loop_{main,dummy}_{v,i}.txt in $SIGNOFF_DIR and prints
pm_deg and pm_dummy_deg. With the voltage ratio T_v and the current ratio
T_i of one probe, the loop gain is T = (T_v T_i - 1) / (T_v + T_i + 2)
(Middlebrook's general result, which Tian's single probe reproduces).
"""

import os
import sys

import numpy as np

from meas.waveform import WaveformError, read_table


def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """(phase margin deg, unity-gain frequency Hz, low-frequency gain) of a loop gain T.

    The loop is taken as negative feedback, 1 + T = 0 at the edge, so T is
    positive at low frequency and the margin is 180 deg plus its phase at the
    first fall of |T| through one.
    """
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.size < 2 or freq.size != gain.size:
        raise ValueError("frequency and gain must have the same length, at least 2")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must increase")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ValueError(f"loop gain {magnitude[0]:.3g} at {freq[0]:.3g} Hz is not above one")
    if gain[0].real <= 0:
        raise ValueError("loop gain is not positive at low frequency: the loop is not negative feedback")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to one")
    k = below[0]
    logf = np.log10(freq[k - 1:k + 1])
    logm = np.log10(magnitude[k - 1:k + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    fraction = (0 - logm[0]) / (logm[1] - logm[0])
    unity = 10 ** (logf[0] + fraction * (logf[1] - logf[0]))
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + phase_at, unity, magnitude[0]


def read_ratio(path, name):
    table = read_table(path, ["frequency", f"{name}_re", f"{name}_im"])
    return table["frequency"], table[f"{name}_re"] + 1j * table[f"{name}_im"]


def measure(folder, loop):
    freq_v, tv = read_ratio(os.path.join(folder, f"loop_{loop}_v.txt"), "tv")
    freq_i, ti = read_ratio(os.path.join(folder, f"loop_{loop}_i.txt"), "ti")
    if freq_v.size != freq_i.size or not np.allclose(freq_v, freq_i):
        raise ValueError(f"{loop}: the two injections have different frequencies")
    return phase_margin(freq_v, loop_gain(tv, ti))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        margin, unity, low = measure(folder, "main")
        margin_dummy, unity_dummy, low_dummy = measure(folder, "dummy")
    except (WaveformError, ValueError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {margin:.4g}")
    print(f"ugf_mhz = {unity / 1e6:.4g}")
    print(f"t0 = {low:.4g}")
    print(f"pm_dummy_deg = {margin_dummy:.4g}")
    print(f"ugf_dummy_mhz = {unity_dummy / 1e6:.4g}")
    print(f"t0_dummy = {low_dummy:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
