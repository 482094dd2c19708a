"""Running ngspice decks from the project's command benches and reading what they print."""

import os
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class MeasureError(RuntimeError):
    pass


def parse_figures(text, names):
    """The last value printed under each name; a missing or garbled one is an error."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unparsed value in: {line.strip()}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError("not printed: " + ", ".join(missing))
    return values


def run_deck(folder, text, names, timeout=1800, zero_volt_start=False):
    """Write run.sp in folder, run ngspice there and return the named figures.

    A non-zero exit, an operating point that only ngspice's transient fallback found,
    co-simulated logic that came up without its ports, or a missing figure is an error.
    zero_volt_start accepts the fallback, once it has finished, for a transient deck whose
    every source is at 0 V at t = 0: no node then has a level to hold, and the fallback
    starts the run where it is meant to start.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed, see {folder}/run.log")
    if "Transient op started" in log:
        if not zero_volt_start:
            raise MeasureError(f"the operating point needed ngspice's transient fallback, "
                               f"see {folder}/run.log")
        if "Transient op finished successfully" not in log:
            raise MeasureError(f"ngspice's transient fallback did not finish, "
                               f"see {folder}/run.log")
    if "mismatched XSPICE/co-simulator" in log:
        raise MeasureError(f"the co-simulated logic came up without its ports, "
                           f"see {folder}/run.log")
    return parse_figures(result.stdout, names)


def signoff_environment(names):
    """The SIGNOFF_* variables that a command bench needs; a missing one is an error."""
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise MeasureError("signoff environment incomplete: "
                           + ", ".join(f"SIGNOFF_{name}" for name in missing))
    return {name: os.environ[f"SIGNOFF_{name}"] for name in names}
