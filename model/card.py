"""The .model card of the Verilog-A model: its parameters, written by the
model bench and read back by the records."""

import re
from pathlib import Path

MODEL = Path(__file__).resolve().parent / "regainlift.va"
CARD_NAME = "regainlift_fit"
MODULE = "regainlift"

SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")


class CardError(ValueError):
    pass


def parameters(path=MODEL):
    """Names of the parameters of the Verilog-A model, in its order."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: no such file")
    names = re.findall(r"^\s*parameter\s+real\s+(\w+)", path.read_text(), re.MULTILINE)
    if not names:
        raise CardError(f"{path}: no parameters")
    return [name.lower() for name in names]


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise CardError(f"'{text}' is not a number")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2), 1.0)


def write(path, values, names):
    """Write the card of values, which must give every name and no other."""
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise CardError(f"card: missing {missing}, unknown {extra}")
    lines = ["* Verilog-A model parameters fitted by model/bench.py; generated, do not edit",
             f".model {CARD_NAME} {MODULE} ("]
    lines += [f"+ {name}={values[name]:.6e}" for name in names]
    lines.append("+ )")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path, names):
    """{name: value} of the one .model card in path, which must give every
    name once and hold nothing else."""
    path = Path(path)
    if not path.is_file():
        raise CardError(f"{path}: no such file")
    statements = []
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise CardError(f"{path}:{number}: continuation with no card")
            statements[-1] += " " + text[1:]
        else:
            statements.append(text)
    if len(statements) != 1:
        raise CardError(f"{path}: {len(statements)} statements, expected one .model card")

    text = re.sub(r"\s*=\s*", "=", statements[0].replace("(", " ").replace(")", " "))
    fields = text.split()
    if len(fields) < 3 or fields[0].lower() != ".model" \
            or fields[1].lower() != CARD_NAME or fields[2].lower() != MODULE:
        raise CardError(f"{path}: not a .model {CARD_NAME} {MODULE} card")
    values = {}
    for field in fields[3:]:
        name, equals, value = field.partition("=")
        name = name.lower()
        if not equals or not name:
            raise CardError(f"{path}: '{field}' is not name=value")
        if name not in names:
            raise CardError(f"{path}: {name} is no parameter of the model")
        if name in values:
            raise CardError(f"{path}: {name} given twice")
        try:
            values[name] = spice_number(value)
        except CardError as error:
            raise CardError(f"{path}: {name}: {error}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise CardError(f"{path}: no {', '.join(missing)}")
    return values
