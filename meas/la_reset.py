"""The la's end-of-frame reset from the la_reset record.

Post script: python3 -m meas.la_reset reads la_reset.txt (columns time,
data, the decision, and rst, the reset of the signal detector) in
$SIGNOFF_DIR, with the logic threshold at half of $SIGNOFF_VDD, and prints
la_reset_us, the time from data falling to rst rising on the longest run of
zeros; la_reset_run_bits, the shortest run of zeros that set rst;
la_pass_run_bits, the longest that did not; and la_release_ns, the latest
time from data rising to rst falling.
"""

import os
import sys

import numpy as np

from meas.rxd import edge_times
from meas.waveform import WaveformError, read_table

UI = 20e-9


def low_runs(time, data, rst, threshold, ui=UI):
    """For each interval of data low that ends in the record: (bits, trip,
    release), its length in whole bits, the time from its start to rst
    rising inside it (None where rst did not rise), and the time from its
    end to rst falling (None where rst was not high at its end)."""
    edges, sense = edge_times(time, data, threshold)
    r_edges, r_sense = edge_times(time, rst, threshold)
    runs = []
    for start in edges[sense < 0]:
        ends = edges[(sense > 0) & (edges > start)]
        if ends.size == 0:
            continue
        end = ends[0]
        rises = r_edges[(r_sense > 0) & (r_edges > start) & (r_edges < end)]
        trip = float(rises[0] - start) if rises.size else None
        release = None
        if np.interp(end - 0.5e-9, time, rst) > threshold:
            falls = r_edges[(r_sense < 0) & (r_edges > end - 0.5e-9)]
            if falls.size == 0:
                raise ValueError("rst stayed high after data rose")
            release = float(falls[0] - end)
        runs.append((int(round((end - start) / ui)), trip, release))
    return runs


def reset_figures(runs):
    """(reset time, shortest run that trips, longest that passes, release).

    Every run at least as long as the shortest that trips must trip, and a
    record with no run that trips or none that passes is an error."""
    tripped = [bits for bits, trip, _ in runs if trip is not None]
    passed = [bits for bits, trip, _ in runs if trip is None]
    if not tripped or not passed:
        raise ValueError("the record needs runs that trip the reset and runs that do not")
    if max(passed) >= min(tripped):
        raise ValueError("a run passed that is as long as one that tripped the reset")
    longest = max(runs, key=lambda run: run[0])
    releases = [release for _, _, release in runs if release is not None]
    if longest[1] is None or not releases:
        raise ValueError("the longest run did not trip the reset, or none released it")
    return longest[1], min(tripped), max(passed), max(releases)


def main(argv):
    if argv:
        print("usage: python3 -m meas.la_reset", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise ValueError("SIGNOFF_VDD is not set")
        table = read_table(os.path.join(folder, "la_reset.txt"), ["time", "data", "rst"])
        trip, shortest, longest, release = reset_figures(
            low_runs(table["time"], table["data"], table["rst"], 0.5 * float(text)))
    except (WaveformError, ValueError) as error:
        print(f"la_reset: {error}", file=sys.stderr)
        return 1
    print(f"la_reset_us = {trip * 1e6:.4g}")
    print(f"la_reset_run_bits = {shortest}")
    print(f"la_pass_run_bits = {longest}")
    print(f"la_release_ns = {release * 1e9:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
