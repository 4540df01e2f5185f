"""One ngspice run in a folder, failed on its exit status or its log."""

import re
import subprocess
from pathlib import Path

LOG_FAULT = re.compile(r"^\s*(error|warning)\b|aborted|singular matrix|timestep too small"
                       r"|transient op started", re.IGNORECASE)
# a stepping method that fails before another one finds the operating point
STEPPING = re.compile(r"^\s*warning: .*stepping failed", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


def run(folder, deck):
    """Run deck (a file name in folder) there, log to the deck's .log; return the log."""
    folder = Path(folder)
    log = folder / (Path(deck).stem + ".log")
    try:
        with log.open("w") as out:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT)
    except OSError as error:
        raise NgspiceError(f"ngspice: {error}") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise NgspiceError(f"{log}: ngspice exited with {result.returncode}")
    for line in text.split("\n"):
        if LOG_FAULT.search(line) and not STEPPING.search(line):
            raise NgspiceError(f"{log}: {line.strip()}")
    return text
