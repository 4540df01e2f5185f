"""Long records of the front end on its Verilog-A model, outside CI.

    python3 -m model.records sensitivity --out DIR --noise VALUES_CSV [--png PNG] CORNER=CARD...
    python3 -m model.records ambient --out DIR [--transistors FOLDER] [--png PNG] CORNER=CARD...
    python3 -m model.records prbs15 --out DIR CORNER=CARD...

Each CARD is a file holding the one .model regainlift_fit card of its corner.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from meas import eye, prbs
from meas.signoff_values import SignoffTableError, read_values
from meas.waveform import WaveformError, read_table
from model import card as model_card
from model import ngspice

ROOT = Path(__file__).resolve().parent.parent
EYE_DECK = ROOT / "records" / "model_eye.sp"
ZT_DECK = ROOT / "records" / "model_zt.sp"

# sensitivity: one levels in uA, zero level 0 A
LEVELS_UA = (0.5, 1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100)
# peak-to-peak current over the input noise rms for an error rate of 1e-12 (2 Q, Q = 7.03)
NOISE_FACTOR = 14.0
NOISE_ROW = "noise"
NOISE_UNIT = "nA rms"
# the low end must be linear to within this before it is scaled down to the noise
LINEARITY = 0.02

# ambient: DC photocurrents, and the points repeated on the transistors at tt
DC_UA = tuple(2.5 * step for step in range(21))
CHECK_UA = (0, 10, 25, 50)
CHECK_CORNER = "tt"
# the project's eye row
EYE_LIMIT_MV = 80.0

# one period and the run of fifteen ones that wraps round its end
PRBS15_BITS = 2**15 - 1 + 32

ZT_HZ = 1e6


class RecordError(RuntimeError):
    """A simulation that failed, or a record or card that is missing or garbled."""


# model card

def read_cards(pairs, parameters):
    """{corner: card path} from CORNER=PATH arguments, each card checked."""
    cards = {}
    for pair in pairs:
        corner, equals, path = pair.partition("=")
        if not equals or not corner or not path:
            raise RecordError(f"'{pair}' is not CORNER=CARD")
        if corner in cards:
            raise RecordError(f"corner {corner} given twice")
        try:
            model_card.read(path, parameters)
        except model_card.CardError as error:
            raise RecordError(str(error)) from None
        cards[corner] = Path(path).resolve()
    if not cards:
        raise RecordError("no cards")
    return cards


# simulation

def run_deck(template, folder, card, tokens, files=None):
    """Fill a model deck's $ROOT, $CARD and tokens, write it and its data files
    into folder and run ngspice there; fails on an exit status, or an error or
    a warning in its log."""
    template = Path(template)
    if not template.is_file():
        raise RecordError(f"{template}: no such file")
    text = template.read_text().replace("$ROOT", str(ROOT)).replace("$CARD", str(card))
    for name, value in tokens.items():
        text = text.replace(f"${name}", value)
    token = re.search(r"\$[A-Z]+", text)
    if token:
        raise RecordError(f"{template}: {token.group(0)} left unfilled")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    for name, lines in (files or {}).items():
        (folder / name).write_text("\n".join(lines) + "\n")
    try:
        ngspice.run(folder, "deck.sp")
    except ngspice.NgspiceError as error:
        raise RecordError(str(error)) from None


def stop_time(count):
    """End of a run of count bits, one bit past the last."""
    return (prbs.LEAD_NS + (count + 1) * prbs.BIT_NS) * 1e-9


def photocurrent(bits, level):
    """Lines of time and current, bits at 0/level, held to the end of the run."""
    points = prbs.pwl_points(bits, i_on=level)
    points.append((stop_time(len(bits)), points[-1][1]))
    return [f"{time:.9e} {current:.6e}" for time, current in points]


def record_eye(path, bits):
    """(eye V, delay s) of a record's vdiff against the bits sent; the record
    must reach past the last bit."""
    t0 = prbs.LEAD_NS * 1e-9
    ui = prbs.BIT_NS * 1e-9
    try:
        table = read_table(path, ["time", "vdiff"])
        return eye.inner_eye(table["time"], table["vdiff"], bits, t0, ui)
    except (WaveformError, ValueError) as error:
        raise RecordError(f"{path}: {error}") from None


def record_zt(path):
    """(Z_T ohm, DC A) of a one-point ac record at 1 MHz."""
    try:
        table = read_table(path, ["frequency", "zt_ohm", "idc"], min_rows=1)
    except WaveformError as error:
        raise RecordError(str(error)) from None
    if table["frequency"].size != 1 or not math.isclose(table["frequency"][0], ZT_HZ, rel_tol=1e-6):
        raise RecordError(f"{path}: expected one point at {ZT_HZ:g} Hz")
    if table["zt_ohm"][0] <= 0:
        raise RecordError(f"{path}: transimpedance {table['zt_ohm'][0]:g} ohm")
    return table["zt_ohm"][0], table["idc"][0]


def model_eye(folder, card, bits, level, idc=0.0):
    run_deck(EYE_DECK, folder, card, {"IDC": f"{idc:.6e}", "STOP": f"{stop_time(len(bits)):.6e}"},
             {"photocurrent.txt": photocurrent(bits, level)})
    return record_eye(Path(folder) / "eye.txt", bits)


def model_zt(folder, card, idc):
    run_deck(ZT_DECK, folder, card, {"IDC": f"{idc:.6e}"})
    zt, simulated = record_zt(Path(folder) / "zt.txt")
    if not math.isclose(simulated, idc, rel_tol=1e-6, abs_tol=1e-12):
        raise RecordError(f"{folder}: simulated {simulated:g} A of DC, asked for {idc:g} A")
    return zt


def run_label(value_ua):
    return f"{value_ua:g}u".replace(".", "p")


# sensitivity and overload

def read_noise(path, corners):
    """{corner: input noise nA rms} from the noise bench's values table."""
    try:
        lines = read_values(path, ["row", "where", "value", "unit"])
    except SignoffTableError as error:
        raise RecordError(str(error)) from None
    noise = {}
    for line in lines:
        if line["row"] != NOISE_ROW:
            continue
        corner = line["where"].split()[0] if line["where"].split() else ""
        if corner not in corners:
            continue
        if line["unit"] != NOISE_UNIT:
            raise RecordError(f"{path}: noise at {corner} in '{line['unit']}', expected {NOISE_UNIT}")
        if corner in noise:
            raise RecordError(f"{path}: two noise figures at {corner}")
        try:
            noise[corner] = float(line["value"])
        except ValueError:
            raise RecordError(f"{path}: noise at {corner} is '{line['value']}'") from None
        if not noise[corner] > 0:
            raise RecordError(f"{path}: noise at {corner} is {noise[corner]:g}")
    missing = [corner for corner in corners if corner not in noise]
    if missing:
        raise RecordError(f"{path}: no noise figure at {', '.join(missing)}")
    return noise


def first_below(xs, ys, limit):
    """x where ys first falls below limit, interpolated; None if it never does
    and xs[0] if it starts there."""
    for index, y in enumerate(ys):
        if y < limit:
            if index == 0:
                return xs[0]
            x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], y
            return x0 + (x1 - x0) * (y0 - limit) / (y0 - y1)
    return None


def sensitivity_summary(levels_ua, eyes_v, zt_ohm, noise_na):
    """Figures of one corner's eye against its one level.

    The low end is linear, so the one level at which the eye, referred to the
    input through Z_T, equals NOISE_FACTOR times the input noise is the lowest
    level's scaled. Past the low end the eye per ampere falls; the overload
    figures are where it has halved, where the eye is greatest and where it
    closes.
    """
    levels = np.asarray(levels_ua, dtype=float) * 1e-6
    eyes = np.asarray(eyes_v, dtype=float)
    if levels.size < 2 or levels.size != eyes.size or np.any(np.diff(levels) <= 0):
        raise RecordError("the levels must rise, two or more, one eye each")
    slope = eyes / levels
    isi = slope[0] / zt_ohm
    linear = bool(slope[0] > 0 and abs(slope[1] / slope[0] - 1) <= LINEARITY)
    needed_na = NOISE_FACTOR * noise_na
    sensitivity_na = needed_na / isi if linear and isi > 0 else None
    half = first_below(list(levels_ua), list(slope / slope[0]), 0.5) if slope[0] > 0 else None
    greatest = int(np.argmax(eyes))
    closed = [level for level, opening in zip(levels_ua, eyes) if opening <= 0]
    return {
        "zt_dbohm": 20 * math.log10(zt_ohm),
        "noise_na": noise_na,
        "needed_na": needed_na,
        "isi": isi,
        "linear": linear,
        "sensitivity_na": sensitivity_na,
        "half_slope_ua": half,
        "greatest_ua": levels_ua[greatest],
        "greatest_mv": eyes[greatest] * 1e3,
        "closed_ua": closed[0] if closed else None,
    }


def sensitivity_tables(levels_ua, eyes, summaries):
    corners = list(eyes)
    lines = ["| one level, uA | " + " | ".join(f"{c} eye, mV" for c in corners) + " |",
             "|---|" + "---|" * len(corners)]
    for index, level in enumerate(levels_ua):
        lines.append(f"| {level:g} | " + " | ".join(f"{eyes[c][index] * 1e3:.4g}" for c in corners) + " |")
    lines += ["", "| corner | Z_T dark, dBohm | input noise, nA rms | 14 x noise, nA | "
              "eye over swing, low end | sensitivity, nA | eye per uA halved at, uA | "
              "greatest eye, mV | at, uA | closes at, uA |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        s = summaries[corner]
        if s["sensitivity_na"]:
            sensitivity = f"{s['sensitivity_na']:.0f}"
        else:
            sensitivity = "low end not linear" if s["isi"] > 0 else "eye shut at the low end"
        if s["half_slope_ua"] is not None:
            half = f"{s['half_slope_ua']:.3g}"
        else:
            half = f"beyond {levels_ua[-1]:g}" if s["isi"] > 0 else "eye shut"
        closes = f"{s['closed_ua']:g}" if s["closed_ua"] is not None else f"open to {levels_ua[-1]:g}"
        lines.append(f"| {corner} | {s['zt_dbohm']:.1f} | {s['noise_na']:.3g} | {s['needed_na']:.0f} | "
                     f"{s['isi']:.3f} | {sensitivity} | {half} | {s['greatest_mv']:.0f} | "
                     f"{s['greatest_ua']:g} | {closes} |")
    return lines


def plot_sensitivity(path, levels_ua, eyes, summaries):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    for corner, values in eyes.items():
        # a closed eye is drawn at 1 uV
        line, = axes.loglog(levels_ua, np.maximum(np.asarray(values) * 1e3, 1e-3), "o-",
                            label=f"{corner}, model", markersize=3)
        s = summaries[corner]
        needed_mv = s["needed_na"] * 1e-9 * 10 ** (s["zt_dbohm"] / 20) * 1e3
        axes.axhline(needed_mv, color=line.get_color(), linestyle=":", linewidth=1)
        if s["sensitivity_na"]:
            axes.plot([s["sensitivity_na"] * 1e-3, levels_ua[0]], [needed_mv, values[0] * 1e3], "--",
                      color=line.get_color(), linewidth=1)
            axes.plot([s["sensitivity_na"] * 1e-3], [needed_mv], "x", color=line.get_color(), markersize=7)
    axes.set_xlabel("one level of the photocurrent, uA (zero level 0 A)")
    axes.set_ylabel("inner eye, mV")
    axes.set_title("PRBS7 eye at 50 Mb/s on the model; dotted: 14 x input noise x Z_T,\n"
                   "x: the sensitivity", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def sensitivity(cards, out, noise_path, png=None):
    noise = read_noise(noise_path, list(cards))
    bits = prbs.sequence()
    eyes, summaries = {}, {}
    for corner, card in cards.items():
        zt = model_zt(out / corner / "zt_dark", card, 0.0)
        eyes[corner] = [model_eye(out / corner / f"eye_{run_label(level)}", card, bits, level * 1e-6)[0]
                        for level in LEVELS_UA]
        summaries[corner] = sensitivity_summary(LEVELS_UA, eyes[corner], zt, noise[corner])
    if png:
        plot_sensitivity(png, LEVELS_UA, eyes, summaries)
    return sensitivity_tables(LEVELS_UA, eyes, summaries)


# ambient light

def read_transistor_runs(folder, corner=CHECK_CORNER, points_ua=CHECK_UA):
    """{DC uA: (Z_T ohm, eye V)} of the transistor runs of the ambient bench,
    one folder each under folder; every point must be there, once."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no such folder")
    runs = {}
    for run in sorted(folder.glob(f"{corner}_*")):
        zt, idc = record_zt(run / "zt.txt")
        opening, _ = record_eye(run / "prbs.txt", prbs.sequence())
        point = round(idc * 1e6, 6)
        if point in runs:
            raise RecordError(f"{run}: a second run at {point:g} uA")
        runs[point] = (zt, opening)
    missing = [point for point in points_ua if point not in runs]
    if missing:
        raise RecordError(f"{folder}: no {corner} run at {', '.join(f'{p:g}' for p in missing)} uA")
    extra = [point for point in runs if point not in points_ua]
    if extra:
        raise RecordError(f"{folder}: runs at {', '.join(f'{p:g}' for p in extra)} uA, expected "
                          f"{', '.join(f'{p:g}' for p in points_ua)}")
    return runs


def ambient_summary(dc_ua, zt_ohm, eyes_v):
    zt_db = 20 * np.log10(np.asarray(zt_ohm, dtype=float))
    eyes_mv = np.asarray(eyes_v, dtype=float) * 1e3
    return {
        "zt_dbohm": zt_db[0],
        "zt_3db_ua": first_below(list(dc_ua), list(zt_db), zt_db[0] - 3),
        "eye_mv": eyes_mv[0],
        "eye_limit_ua": first_below(list(dc_ua), list(eyes_mv), EYE_LIMIT_MV),
        "eye_end_mv": eyes_mv[-1],
    }


def ambient_tables(dc_ua, zt, eyes, summaries, transistors, model_check):
    corners = list(zt)
    lines = ["| DC, uA | " + " | ".join(f"{c} Z_T, dBohm" for c in corners) + " | "
             + " | ".join(f"{c} eye, mV" for c in corners) + " |",
             "|---|" + "---|" * (2 * len(corners))]
    for index, dc in enumerate(dc_ua):
        lines.append(f"| {dc:g} | "
                     + " | ".join(f"{20 * math.log10(zt[c][index]):.1f}" for c in corners) + " | "
                     + " | ".join(f"{eyes[c][index] * 1e3:.4g}" for c in corners) + " |")
    lines += ["", f"| corner | Z_T dark, dBohm | Z_T 3 dB down at, uA | eye dark, mV | "
              f"eye below {EYE_LIMIT_MV:g} mV from, uA | eye at {dc_ua[-1]:g} uA, mV |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        s = summaries[corner]
        down = f"{s['zt_3db_ua']:.3g}" if s["zt_3db_ua"] is not None else f"beyond {dc_ua[-1]:g}"
        below = f"{s['eye_limit_ua']:.3g}" if s["eye_limit_ua"] is not None else f"beyond {dc_ua[-1]:g}"
        lines.append(f"| {corner} | {s['zt_dbohm']:.1f} | {down} | {s['eye_mv']:.0f} | {below} | "
                     f"{s['eye_end_mv']:.3g} |")
    if transistors is not None:
        lines += ["", f"| DC, uA | model Z_T, dBohm | transistors Z_T, dBohm | model eye, mV | "
                  f"transistors eye, mV |", "|---|---|---|---|---|"]
        for point in CHECK_UA:
            model_zt_ohm, model_opening = model_check[point]
            zt_ohm, opening = transistors[point]
            lines.append(f"| {point:g} | {20 * math.log10(model_zt_ohm):.1f} | {20 * math.log10(zt_ohm):.1f} | "
                         f"{model_opening * 1e3:.4g} | {opening * 1e3:.4g} |")
    return lines


def plot_ambient(path, dc_ua, zt, eyes, transistors):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in zt:
        line, = top.plot(dc_ua, 20 * np.log10(zt[corner]), "o-", markersize=3, label=f"{corner}, model")
        bottom.plot(dc_ua, np.asarray(eyes[corner]) * 1e3, "o-", markersize=3, color=line.get_color())
    if transistors is not None:
        points = sorted(transistors)
        top.plot(points, [20 * math.log10(transistors[p][0]) for p in points], "kx", markersize=7,
                 label=f"{CHECK_CORNER}, transistors")
        bottom.plot(points, [transistors[p][1] * 1e3 for p in points], "kx", markersize=7)
    bottom.axhline(EYE_LIMIT_MV, color="grey", linestyle=":", linewidth=1)
    top.set_ylabel("Z_T at 1 MHz, dBohm")
    bottom.set_ylabel("eye, 0/10 uA, mV")
    bottom.set_xlabel("DC photocurrent, uA")
    top.set_title("Ambient light: transimpedance and PRBS7 eye against DC", fontsize=9)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    top.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def ambient(cards, out, transistor_folder=None, png=None):
    transistors = read_transistor_runs(transistor_folder) if transistor_folder else None
    if transistors is not None and CHECK_CORNER not in cards:
        raise RecordError(f"the transistor runs are at {CHECK_CORNER}, which has no card")
    if any(point not in DC_UA for point in CHECK_UA):
        raise RecordError("the cross-check points must lie on the DC sweep")
    bits = prbs.sequence()
    zt, eyes, summaries = {}, {}, {}
    for corner, card in cards.items():
        zt[corner] = [model_zt(out / corner / f"zt_{run_label(dc)}", card, dc * 1e-6) for dc in DC_UA]
        eyes[corner] = [model_eye(out / corner / f"eye_{run_label(dc)}", card, bits, prbs.I_ON,
                                  dc * 1e-6)[0] for dc in DC_UA]
        summaries[corner] = ambient_summary(DC_UA, zt[corner], eyes[corner])
    model_check = None
    if transistors is not None:
        model_check = {point: (zt[CHECK_CORNER][DC_UA.index(point)], eyes[CHECK_CORNER][DC_UA.index(point)])
                       for point in CHECK_UA}
    if png:
        plot_ambient(png, DC_UA, zt, eyes, transistors)
    return ambient_tables(DC_UA, zt, eyes, summaries, transistors, model_check)


# long PRBS

def prbs15(cards, out):
    short = prbs.sequence()
    long = prbs.prbs15(PRBS15_BITS)
    lines = ["| corner | PRBS7 eye, mV | PRBS15 eye, mV | PRBS15 - PRBS7, mV | PRBS15 delay, ns |",
             "|---|---|---|---|---|"]
    for corner, card in cards.items():
        eye7, _ = model_eye(out / corner / "prbs7", card, short, prbs.I_ON)
        eye15, delay = model_eye(out / corner / "prbs15", card, long, prbs.I_ON)
        lines.append(f"| {corner} | {eye7 * 1e3:.4g} | {eye15 * 1e3:.4g} | {(eye15 - eye7) * 1e3:.2g} | "
                     f"{delay * 1e9:.3g} |")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("record", choices=["sensitivity", "ambient", "prbs15"])
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--noise", help="the noise bench's values.csv (sensitivity)")
    parser.add_argument("--transistors", help="the ambient bench's run folders at tt (ambient)")
    parser.add_argument("--png")
    parser.add_argument("cards", nargs="+", metavar="CORNER=CARD")
    args = parser.parse_args(argv)
    try:
        cards = read_cards(args.cards, model_card.parameters())
        out = args.out.resolve()
        if args.record == "sensitivity":
            if not args.noise:
                raise RecordError("sensitivity needs --noise")
            lines = sensitivity(cards, out, args.noise, args.png)
        elif args.record == "ambient":
            lines = ambient(cards, out, args.transistors, args.png)
        else:
            lines = prbs15(cards, out)
    except (RecordError, model_card.CardError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    table = "\n".join(lines) + "\n"
    out.mkdir(parents=True, exist_ok=True)
    (out / f"{args.record}.md").write_text(table)
    print(table, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
