"""Markdown table of the crossing runs, one column a crossing.

Reads the spec/table.md and values.csv that `signoff sim` leaves in
FOLDER/CORNER for each crossing, and prints each row's worst figure there with
signoff's verdict on it. The source line is signoff's netlist column; the
netlists line names, from the run's netlists folder, which cells were
simulated extracted and which on their schematic (signoff calls a run with
any schematic cell in it a schematic one).

    python3 -m meas.crossings build/crossings ff_lowv tt_hot ...
"""

import sys
from pathlib import Path

from meas.signoff_values import SignoffTableError, read_values

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STRETCH = " (stretch)"


TableError = SignoffTableError


def read_spec_table(path):
    """Rows of a signoff spec/table.md as dicts keyed by its header."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise TableError(f"{path}: no rows")
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if cells[0] != HEADER:
        raise TableError(f"{path}: header {cells[0]}, expected {HEADER}")
    rows = []
    for number, fields in enumerate(cells[2:], start=3):
        if len(fields) != len(HEADER):
            raise TableError(f"{path}:{number}: {len(fields)} cells, expected {len(HEADER)}")
        rows.append(dict(zip(HEADER, fields)))
    return rows


def read_sources(path):
    """The netlists named in a signoff spec/values.csv, sorted."""
    return sorted({row["netlist"] for row in read_values(path, ["netlist"])})


EXTRACTED_HEADER = "extracted by"


def read_netlists(path):
    """'CELL extracted' or 'CELL schematic' for each netlist that signoff
    wrote into a run's netlists folder, sorted by cell."""
    path = Path(path)
    if not path.is_dir():
        raise TableError(f"{path}: no such folder")
    kinds = {}
    for netlist in sorted(path.glob("*.spice")):
        name = netlist.name[: -len(".spice")]
        if name.endswith(".schematic"):
            kinds[name[: -len(".schematic")]] = "schematic"
            continue
        first = netlist.read_text().split("\n", 1)[0]
        if EXTRACTED_HEADER not in first:
            raise TableError(f"{netlist}: neither a schematic copy nor an extracted netlist")
        kinds[name] = "extracted"
    if not kinds:
        raise TableError(f"{path}: no netlists")
    return [f"{cell} {kind}" for cell, kind in sorted(kinds.items())]


def verdict(status, path):
    """(kind, stretch) of a status cell: kind is met, missed or not measured."""
    stretch = status.endswith(STRETCH)
    for kind in ("met", "missed", "not measured"):
        if status == kind or status.startswith(kind + " "):
            return kind, stretch
    raise TableError(f"{path}: unknown status '{status}'")


def cell(row, path):
    kind, _ = verdict(row["Status"], path)
    if kind == "not measured":
        return "not measured"
    if not row["Worst"]:
        raise TableError(f"{path}: row '{row['Row']}' is {kind} with no figure")
    if kind == "missed":
        return f"**{row['Worst']}** missed"
    return row["Worst"]


def crossing_table(folder, corners):
    """Markdown lines of the table over the corners, in the order given."""
    if not corners:
        raise TableError("no crossings named")
    folder = Path(folder)
    tables = {}
    sources = {}
    netlists = {}
    for corner in corners:
        spec = folder / corner / "spec"
        tables[corner] = read_spec_table(spec / "table.md")
        sources[corner] = read_sources(spec / "values.csv")
        netlists[corner] = read_netlists(folder / corner / "netlists")

    first = tables[corners[0]]
    for corner in corners[1:]:
        keys = [(row["Row"], row["Limit"]) for row in tables[corner]]
        if keys != [(row["Row"], row["Limit"]) for row in first]:
            raise TableError(f"{corner}: its rows differ from those of {corners[0]}")

    lines = ["| row | limit | unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    previous = None
    for index, row in enumerate(first):
        label = row["Row"]
        if any(verdict(tables[c][index]["Status"], c)[1] for c in corners):
            label += STRETCH
        units = {tables[c][index]["Unit"] for c in corners} - {""}
        if len(units) > 1:
            raise TableError(f"row '{row['Row']}' has units {sorted(units)}")
        figures = [cell(tables[c][index], folder / c) for c in corners]
        line = f"| {label} | {row['Limit']} | {''.join(units)} | " + " | ".join(figures) + " |"
        if line != previous:
            lines.append(line)
        previous = line
    lines.append("| source | | | " + " | ".join(
        ", ".join(sources[c]) or "none" for c in corners) + " |")
    lines.append("| netlists | | | " + " | ".join(", ".join(netlists[c]) for c in corners) + " |")
    return lines


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m meas.crossings FOLDER CORNER...", file=sys.stderr)
        return 2
    try:
        lines = crossing_table(argv[1], argv[2:])
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
