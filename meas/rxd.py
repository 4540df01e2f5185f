"""rxd against the bits that were sent: bit errors, edge error, edges, recovery.

Post script: python3 -m meas.rxd MODE [STIMULUS] reads rxd.txt (columns
time and rxd) in $SIGNOFF_DIR, with the logic threshold at half of
$SIGNOFF_VDD, and the sent bits of STIMULUS from meas/prbs.py. Modes:

  errors STIMULUS   rxd_errors over the judged bits at the best sampling
                    delay, and rxd_edge_ui, the peak-to-peak edge error in
                    unit intervals; a record with fewer than two edges over
                    the judged bits (rxd stuck) prints rxd_errors alone, and
                    says on stderr that it has no edge error to print
  edges             rxd_edges, the number of threshold crossings in the record
  recover STIMULUS  rxd_recover_us, the time from the stimulus's event until
                    rxd is right on every bit to the end of the record
  late STIMULUS     rxd_late_edges, the number of threshold crossings later
                    than one bit after the end of the stimulus's last bit,
                    and rxd_last_edge_ns, the time of the last crossing after
                    the end of the last bit, from that end (0 where there is
                    none); the record must hold the stimulus's tail
"""

import os
import sys

import numpy as np

from meas import prbs
from meas.waveform import WaveformError, read_table

MAX_DELAY_BITS = 3.0
DELAY_STEP_NS = 0.1


def _record(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.size != volts.size or time.size < 2:
        raise ValueError("time and rxd must have the same length, at least 2")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, volts


def edge_times(time, volts, threshold):
    """Crossing times of threshold, by linear interpolation, and their sense (+1 rising)."""
    time, volts = _record(time, volts)
    above = volts > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = volts[index], volts[index + 1]
    t0, t1 = time[index], time[index + 1]
    crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    sense = np.where(above[index + 1], 1, -1)
    return crossing, sense


def decide(time, volts, bits_count, t0, ui, delay, threshold, first_bit=0):
    """Logic levels sampled at t0 + k*ui + delay for bits first_bit .. bits_count - 1."""
    time, volts = _record(time, volts)
    index = np.arange(first_bit, bits_count)
    sample_times = t0 + index * ui + delay
    if sample_times.size and sample_times[-1] > time[-1]:
        raise ValueError("the record ends before the last judged bit is sampled")
    if sample_times.size and sample_times[0] < time[0]:
        raise ValueError("the record starts after the first judged bit")
    return (np.interp(sample_times, time, volts) > threshold).astype(int)


def bit_errors(time, volts, bits, t0, ui, threshold, first_bit=0,
               max_delay=None, step=None):
    """Fewest errors over bits first_bit onwards, at sampling delays from 0 to max_delay.

    Bit k is sent over [t0 + k*ui, t0 + (k+1)*ui]. Of the delays that give the
    fewest errors, the one in the middle of the longest run of them is kept,
    the middle of the open eye. Returns (errors, delay).
    """
    bits = np.asarray(bits).astype(int)
    if first_bit >= bits.size:
        raise ValueError("no bit to judge")
    if max_delay is None:
        max_delay = MAX_DELAY_BITS * ui
    if step is None:
        step = DELAY_STEP_NS * 1e-9
    delays = np.arange(0.0, max_delay, step)
    counts = np.array([
        np.count_nonzero(decide(time, volts, bits.size, t0, ui, delay, threshold, first_bit)
                         != bits[first_bit:])
        for delay in delays])
    best = counts.min()
    runs, start = [], None
    for index, good in enumerate(counts == best):
        if good and start is None:
            start = index
        if not good and start is not None:
            runs.append((start, index - 1))
            start = None
    if start is not None:
        runs.append((start, counts.size - 1))
    first, last = max(runs, key=lambda run: run[1] - run[0])
    return int(best), float(delays[(first + last) // 2])


def edge_error(time, volts, t0, ui, threshold, start, stop):
    """Peak-to-peak spread, in seconds, of the edges between start and stop
    about the bit grid t0 + k*ui shifted by one fixed delay.

    Each edge's phase within the unit interval is taken on a circle; the
    spread is the shortest arc that holds them all, so the fixed delay is
    the one that centres that arc. Fewer than two edges is an error.
    """
    crossing, _ = edge_times(time, volts, threshold)
    crossing = crossing[(crossing >= start) & (crossing <= stop)]
    if crossing.size < 2:
        raise ValueError("fewer than two edges to judge")
    phase = np.sort(np.mod(crossing - t0, ui))
    gaps = np.diff(np.append(phase, phase[0] + ui))
    return float(ui - gaps.max())


def error_free_from(time, volts, bits, t0, ui, delay, threshold, first_bit=0):
    """Start of the first bit from which rxd is right on every bit to the end,
    at the given sampling delay; None where the last bit is wrong."""
    bits = np.asarray(bits).astype(int)
    wrong = np.nonzero(decide(time, volts, bits.size, t0, ui, delay, threshold, first_bit)
                       != bits[first_bit:])[0]
    if wrong.size == 0:
        return t0 + first_bit * ui
    last = first_bit + wrong[-1]
    if last == bits.size - 1:
        return None
    return t0 + (last + 1) * ui


class NoRecovery(ValueError):
    """rxd is still wrong near the end of the record; at_least is the time
    from the event to the first of the settled bits, which the recovery
    exceeds."""

    def __init__(self, message, at_least):
        super().__init__(message)
        self.at_least = at_least


def recovery(time, volts, bits, t0, ui, threshold, event, settled_bits):
    """Time from event until rxd is right to the end of the record.

    The sampling delay is the best one over the last settled_bits bits, which
    must hold no error; a record that is still wrong there, or at its last
    bit, raises NoRecovery, since it shows no recovery to time.
    """
    bits = np.asarray(bits).astype(int)
    first_settled = bits.size - settled_bits
    at_least = max(0.0, t0 + first_settled * ui - event)
    errors, delay = bit_errors(time, volts, bits, t0, ui, threshold, first_settled)
    if errors:
        raise NoRecovery(f"{errors} errors in the last {settled_bits} bits: no recovery in the record",
                         at_least)
    first_bit = max(0, int(np.floor((event - t0) / ui)))
    start = error_free_from(time, volts, bits, t0, ui, delay, threshold, first_bit)
    if start is None:
        raise NoRecovery("the last bit is wrong: no recovery in the record", at_least)
    return max(0.0, start - event)


def late_edges(time, volts, threshold, end, ui, until=None):
    """(count, last): crossings later than end + ui, and the time from end of
    the last crossing after end, None where there is none.

    end is the end of the last bit. A record that stops before until
    (end + ui where None) is an error, since it cannot show what came later.
    """
    time, volts = _record(time, volts)
    if until is None:
        until = end + ui
    # 1 ps for the rounding of the printed record
    if time[-1] < max(until, end + ui) - 1e-12:
        raise ValueError("the record ends before the time after the last bit that it must hold")
    crossing, _ = edge_times(time, volts, threshold)
    after = crossing[crossing > end]
    count = int(np.count_nonzero(after > end + ui))
    return count, (float(after[-1] - end) if after.size else None)


def _threshold():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise ValueError("SIGNOFF_VDD is not set")
    return 0.5 * float(text)


def main(argv):
    usage = "usage: python3 -m meas.rxd errors STIMULUS | edges | recover STIMULUS | late STIMULUS"
    if not argv or argv[0] not in ("errors", "edges", "recover", "late") \
            or len(argv) != (1 if argv[0] == "edges" else 2):
        print(usage, file=sys.stderr)
        return 2
    mode = argv[0]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        threshold = _threshold()
        table = read_table(os.path.join(folder, "rxd.txt"), ["time", "rxd"])
        time, volts = table["time"], table["rxd"]
        if mode != "edges":
            stimulus = prbs.stimulus(argv[1])
            ui = stimulus.bit_ns * 1e-9
            t0 = stimulus.t0_ns * 1e-9
        if mode == "errors":
            errors, delay = bit_errors(time, volts, stimulus.bits, t0, ui, threshold,
                                       stimulus.judge_from)
            start = t0 + stimulus.judge_from * ui
            stop = t0 + stimulus.bits.size * ui + delay
            print(f"rxd_errors = {errors}")
            print(f"rxd_delay_ns = {delay * 1e9:.4g}")
            try:
                spread = edge_error(time, volts, t0, ui, threshold, start, stop)
            except ValueError as error:
                # rxd stuck: its bit errors stand; a row on the edge error
                # finds no value and fails as not measured
                print(f"rxd: {error}: no rxd_edge_ui", file=sys.stderr)
            else:
                print(f"rxd_edge_ui = {spread / ui:.4g}")
        elif mode == "late":
            count, last = late_edges(time, volts, threshold, stimulus.end_ns * 1e-9, ui,
                                     (stimulus.end_ns + stimulus.tail_ns) * 1e-9)
            print(f"rxd_late_edges = {count}")
            print(f"rxd_last_edge_ns = {0.0 if last is None else last * 1e9:.4g}")
        elif mode == "edges":
            crossing, _ = edge_times(time, volts, threshold)
            print(f"rxd_edges = {crossing.size}")
        else:
            try:
                took = recovery(time, volts, stimulus.bits, t0, ui, threshold,
                                stimulus.event_ns * 1e-9, stimulus.settled_bits)
            except NoRecovery as miss:
                if not stimulus.bound_on_miss:
                    raise
                # the record runs past the row's limit: the span is a lower
                # bound, printed so that the row fails on it
                print(f"rxd: {miss}; the recovery takes more than {miss.at_least * 1e6:.4g} us,"
                      " printed as its lower bound", file=sys.stderr)
                took = miss.at_least
            print(f"rxd_recover_us = {took * 1e6:.4g}")
    except (WaveformError, ValueError, KeyError) as error:
        print(f"rxd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
