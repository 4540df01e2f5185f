"""The datasheet's curves, drawn from the records that `signoff sim` leaves.

    python3 doc/curves.py transistors build/curves doc
        Z_T against frequency (ac), input noise density (noise) and the eye
        at tt (prbs), from build/curves/{ac,noise,prbs}
    python3 doc/curves.py model build/curves/model doc
        Z_T of the Verilog-A model against the transistors (model bench)

A run folder is OUT/spec/BENCH/CORNER[_cd_C]; the run's netlists folder
says which cells were extracted. A missing or garbled record is an error.
"""

import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from meas import model_fit, prbs  # noqa: E402
from meas.crossings import TableError, read_netlists  # noqa: E402
from meas.eye import SKIP_BITS, inner_eye  # noqa: E402
from meas.waveform import WaveformError, read_table  # noqa: E402

CORNERS = ["tt", "slow", "slow_hot", "fast"]
CDS = ["1p", "2p", "3p"]
ZT_MIN_DBOHM = 82.0
F_REF = 1e6
MIN_ROWS = 20
SIZE = (8, 5)
DPI = 100


class CurveError(RuntimeError):
    pass


def run_folder(out, bench, corner, cd=None):
    folder = Path(out) / "spec" / bench / (f"{corner}_cd_{cd}" if cd else corner)
    if not folder.is_dir():
        raise CurveError(f"{folder}: no such run folder")
    return folder


def read_curve(path, x, y):
    """(x, y) of a wrdata record; x must rise and be positive."""
    table = read_table(path, [x, y], min_rows=MIN_ROWS)
    if np.any(np.diff(table[x]) <= 0) or table[x][0] < 0:
        raise CurveError(f"{path}: {x} does not rise")
    return table[x], table[y]


def corner_3db(freq, zt_db):
    """(f, level): the -3 dB point, as the model bench takes it."""
    try:
        at_reference, f3 = model_fit.bandwidth(freq, zt_db, F_REF)
    except model_fit.FitError as error:
        raise CurveError(str(error)) from None
    return f3, at_reference - 3.0


def source(out):
    """'TIA core extracted, other blocks schematic' from the run's netlists."""
    try:
        kinds = dict(entry.split(" ", 1) for entry in read_netlists(Path(out) / "netlists"))
    except TableError as error:
        raise CurveError(str(error)) from None
    if "tia_pair" not in kinds:
        raise CurveError(f"{out}/netlists: no tia_pair netlist")
    core = kinds.pop("tia_pair")
    others = set(kinds.values())
    rest = f"other blocks {others.pop()}" if len(others) == 1 else ", ".join(
        f"{cell} {kind}" for cell, kind in sorted(kinds.items()))
    return f"TIA core {core}, {rest}" if kinds else f"TIA core {core}"


def run_date(paths):
    latest = max(Path(path).stat().st_mtime for path in paths)
    return datetime.fromtimestamp(latest, timezone.utc).date().isoformat()


def footer(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom")


def save(fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def zt_panels(title):
    fig, axes = plt.subplots(2, 2, figsize=SIZE, sharex=True, sharey=True)
    fig.suptitle(title, fontsize=10)
    for ax, corner in zip(axes.flat, CORNERS):
        ax.set_title(corner, fontsize=9)
        ax.set_xscale("log")
        ax.grid(True, which="both", lw=0.3)
        ax.tick_params(labelsize=8)
    for ax in axes[1]:
        ax.set_xlabel("frequency, Hz", fontsize=8)
    for ax in axes[:, 0]:
        ax.set_ylabel("Z_T, dBohm", fontsize=8)
    return fig, axes


def limit_line(ax):
    ax.axhline(ZT_MIN_DBOHM, color="k", lw=0.8, ls="--")


def plot_zt(out, path):
    """Z_T at 1, 2 and 3 pF, one panel a corner, with the -3 dB points."""
    fig, axes = zt_panels("Differential transimpedance, 1, 2 and 3 pF photodiode")
    records = []
    for ax, corner in zip(axes.flat, CORNERS):
        for cd in CDS:
            record = run_folder(out, "ac", corner, cd) / "ac.txt"
            freq, zt = read_curve(record, "frequency", "zt")
            f3, level = corner_3db(freq, zt)
            line, = ax.plot(freq, zt, lw=1, label=f"{cd[:-1]} pF, {f3 / 1e6:.0f} MHz")
            ax.plot(f3, level, "o", ms=4, color=line.get_color())
            records.append(record)
        limit_line(ax)
        ax.legend(fontsize=7, loc="lower left", title="-3 dB", title_fontsize=7)
    axes[0, 0].set_ylim(60, 100)
    axes[0, 0].text(1.2e4, ZT_MIN_DBOHM + 0.8, "82 dBohm", fontsize=7)
    footer(fig, f"{source(out)}; signoff sim ac, {run_date(records)}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path)


def plot_noise(out, path):
    """Input-referred noise current density at the four corners, 2 pF."""
    fig, ax = plt.subplots(figsize=SIZE)
    records = []
    for corner in CORNERS:
        record = run_folder(out, "noise", corner, "2p") / "noise.txt"
        freq, density = read_curve(record, "frequency", "inoise_spectrum")
        ax.plot(freq, density * 1e12, lw=1, label=corner)
        records.append(record)
    ax.set_xscale("log")
    ax.set_xlabel("frequency, Hz", fontsize=9)
    ax.set_ylabel("input noise current, pA/sqrt(Hz)", fontsize=9)
    ax.set_title("Input-referred noise density, 2 pF photodiode, differential output", fontsize=10)
    ax.set_ylim(bottom=0)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    footer(fig, f"{source(out)}; signoff sim noise, {run_date(records)}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path)


def eye_marks(time, vdiff, record):
    """(eye, delay, lowest one, highest zero) of the prbs record, from bit SKIP_BITS."""
    bits = prbs.sequence()
    ui, t0 = prbs.BIT_NS * 1e-9, prbs.LEAD_NS * 1e-9
    if time[-1] < t0 + bits.size * ui:
        raise CurveError(f"{record}: ends at {time[-1]:g} s, before the last bit")
    try:
        eye, delay = inner_eye(time, vdiff, bits, t0, ui)
    except ValueError as error:
        raise CurveError(f"{record}: {error}") from None
    index = np.arange(SKIP_BITS, bits.size)
    samples = np.interp(t0 + index * ui + delay, time, vdiff)
    ones = bits[index] == 1
    return eye, delay, samples[ones].min(), samples[~ones].max()


def plot_eye(out, path):
    """The tt eye folded over 2 UI about the sampling delay of the inner eye."""
    record = run_folder(out, "prbs", "tt") / "prbs.txt"
    table = read_table(record, ["time", "vdiff"], min_rows=MIN_ROWS)
    time, vdiff = table["time"], table["vdiff"]
    eye, delay, low_one, high_zero = eye_marks(time, vdiff, record)
    bits = prbs.sequence()
    ui, t0 = prbs.BIT_NS * 1e-9, prbs.LEAD_NS * 1e-9

    fig, ax = plt.subplots(figsize=SIZE)
    step = np.median(np.diff(time))
    window = np.arange(0.0, 2 * ui, step)
    # each trace: 2 UI from half a UI before bit k's sampling instant
    for k in range(SKIP_BITS, bits.size - 1):
        start = t0 + k * ui + delay - ui / 2
        if start + 2 * ui > time[-1]:
            break
        trace = np.interp(start + window, time, vdiff)
        ax.plot(window * 1e9, trace * 1e3, color="C0", lw=0.4, alpha=0.35)
    for centre in (ui / 2, 3 * ui / 2):
        ax.plot([centre * 1e9] * 2, [high_zero * 1e3, low_one * 1e3], color="C3", lw=2)
    ax.text(ui / 2 * 1e9 + 0.6, (low_one + high_zero) / 2 * 1e3,
            f"inner eye\n{eye * 1e3:.0f} mV", color="C3", fontsize=8, va="center")
    ax.set_xlim(0, 2 * ui * 1e9)
    ax.set_xlabel(f"time, ns (2 UI; sampling at {delay * 1e9:.1f} ns into each bit)", fontsize=9)
    ax.set_ylabel("outp - outn, mV", fontsize=9)
    ax.set_title("Eye at tt: PRBS7, 50 Mb/s, 0/10 uA, 2 pF photodiode", fontsize=10)
    ax.grid(True, lw=0.3)
    footer(fig, f"{source(out)}; signoff sim prbs, {run_date([record])}; "
                f"first {SKIP_BITS} bits left out")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path)


def plot_model(out, path):
    """Z_T of the model and of the transistors at each corner, 2 pF."""
    fig, axes = zt_panels("Differential transimpedance, Verilog-A model and transistors, 2 pF")
    records = []
    for ax, corner in zip(axes.flat, CORNERS):
        folder = run_folder(out, "model", corner, "2p")
        f_transistors = None
        for name, label, style in (("ac_transistors.txt", "transistors", "-"),
                                   ("ac_model.txt", "model", "--")):
            freq, zt = read_curve(folder / name, "frequency", "zt")
            f3, level = corner_3db(freq, zt)
            label = f"{label}, {f3 / 1e6:.0f} MHz"
            if f_transistors is None:
                f_transistors = f3
            else:
                label += f" ({(f3 / f_transistors - 1) * 100:+.1f} %)"
            line, = ax.plot(freq, zt, style, lw=1, label=label)
            ax.plot(f3, level, "o", ms=4, color=line.get_color())
            records.append(folder / name)
        limit_line(ax)
        ax.legend(fontsize=7, loc="lower left", title="-3 dB", title_fontsize=7)
    axes[0, 0].set_ylim(60, 100)
    footer(fig, f"model (Verilog-A) against transistors: {source(out)}; "
                f"signoff sim model, {run_date(records)}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    save(fig, path)


def main(argv):
    if len(argv) != 3 or argv[0] not in ("transistors", "model"):
        print(__doc__, file=sys.stderr)
        return 2
    what, runs, doc = argv[0], Path(argv[1]), Path(argv[2])
    try:
        if what == "transistors":
            plot_zt(runs / "ac", doc / "zt_frequency.png")
            plot_noise(runs / "noise", doc / "noise_density.png")
            plot_eye(runs / "prbs", doc / "eye_tt.png")
        else:
            plot_model(runs, doc / "model_vs_transistors.png")
    except (CurveError, WaveformError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
