"""Mean, sigma and worst offset of the mismatch runs, as a markdown table.

Reads the offset row of FOLDER/spec/values.csv from `signoff sim ... offset`,
which holds mean - 3 sigma and mean + 3 sigma at each corner.

    python3 -m meas.mismatch build/mismatch/30 build/mismatch/300
"""

import re
import sys
from pathlib import Path

from meas.signoff_values import SignoffTableError, read_values

ROW = "offset"
WHERE = re.compile(r"^(?P<corner>\w+), 3sigma of (?P<samples>\d+) samples$")


MismatchError = SignoffTableError


def read_offsets(path):
    """{(corner, samples): (low, high)} of the offset row of a values.csv."""
    bounds = {}
    for row in read_values(path, ["row", "where", "value"]):
        if row["row"] != ROW:
            continue
        match = WHERE.match(row["where"])
        if not match:
            raise MismatchError(f"{path}: '{row['where']}' is not a 3 sigma figure")
        try:
            value = float(row["value"])
        except ValueError:
            raise MismatchError(f"{path}: '{row['value']}' is not a number") from None
        key = (match["corner"], int(match["samples"]))
        bounds.setdefault(key, []).append(value)
    if not bounds:
        raise MismatchError(f"{path}: no {ROW} figures")
    result = {}
    for key, values in bounds.items():
        if len(values) != 2:
            raise MismatchError(f"{path}: {key[0]} has {len(values)} bounds, expected 2")
        result[key] = (min(values), max(values))
    return result


def statistics(low, high):
    """(mean, sigma, |mean| + 3 sigma) from the bounds mean -+ 3 sigma."""
    mean = (low + high) / 2
    sigma = (high - low) / 6
    return mean, sigma, abs(mean) + 3 * sigma


def mismatch_table(folders):
    rows = {}
    for folder in folders:
        rows.update(read_offsets(Path(folder) / "spec" / "values.csv"))
    lines = ["| corner | samples | mean, mV | sigma, mV | \\|mean\\| + 3 sigma, mV |",
             "|---|---|---|---|---|"]
    for corner, samples in sorted(rows):
        mean, sigma, worst = statistics(*rows[(corner, samples)])
        lines.append(f"| {corner} | {samples} | {mean:.2f} | {sigma:.2f} | {worst:.2f} |")
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m meas.mismatch FOLDER...", file=sys.stderr)
        return 2
    try:
        lines = mismatch_table(argv[1:])
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
