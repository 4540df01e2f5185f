"""Start-up settling time from the startup and startup_ambient benches.

Post script: `python3 -m meas.settle [BENCH]` (default startup) reads
BENCH_op.txt and each case's record, BENCH_a.txt and on, in $SIGNOFF_DIR and
prints settle_us, the worst case, and each case's own time. A case whose
outputs are still away from the operating point at the end of the run
reports the whole record after its ramp plus one microsecond.
"""

import os
import sys

import numpy as np

from meas.waveform import WaveformError, read_table

TOLERANCE = 5e-3
# ramp end of each case of each bench, s
CASES = {
    "startup": {"a": 1e-6, "b": 100e-6, "c": 1e-6, "d": 100e-6},
    "startup_ambient": {"a": 1e-6},
}


def settle_time(time, outputs, finals, ramp_end, tolerance=TOLERANCE):
    """Time after ramp_end from which every output stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("time must increase, with at least two samples")
    if ramp_end >= time[-1]:
        raise ValueError("the record ends before the ramp does")
    error = np.zeros_like(time)
    for wave, final in zip(outputs, finals):
        wave = np.asarray(wave, dtype=float)
        if wave.size != time.size:
            raise ValueError("an output and time differ in length")
        error = np.maximum(error, np.abs(wave - final))
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return time[-1] - ramp_end + 1e-6
    return max(0.0, time[last + 1] - ramp_end)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0] not in CASES):
        print(f"settle: usage: python3 -m meas.settle [{'|'.join(CASES)}]", file=sys.stderr)
        return 2
    bench = argv[0] if argv else "startup"
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        finals = read_table(os.path.join(folder, f"{bench}_op.txt"), ["final_p", "final_n"], min_rows=1)
        final_p, final_n = finals["final_p"][0], finals["final_n"][0]
        times = {}
        for case, ramp_end in CASES[bench].items():
            names = [f"outp_{case}", f"outn_{case}"]
            table = read_table(os.path.join(folder, f"{bench}_{case}.txt"), ["time"] + names)
            times[case] = settle_time(table["time"], [table[name] for name in names],
                                      [final_p, final_n], ramp_end)
    except (WaveformError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for case, value in times.items():
        print(f"settle_{case}_us = {value * 1e6:.4g}")
    print(f"settle_us = {max(times.values()) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
