#!/usr/bin/env python3
"""The model on the vector of one convert run, against the code that the transistors gave."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from spicerun import MeasureError, signoff_environment  # noqa: E402
import conversions  # noqa: E402
import parameters  # noqa: E402

CONVERSION = re.compile(r"^conversion: vector (\d+), code (-?\d+), ideal (\S+), error (\S+) LSB$")
NETLIST_INCLUDE = re.compile(r"^\.include\s+\"?cells\.spice\"?\s*$", re.IGNORECASE)


def conversion_of(log_text):
    """(vector, code, ideal) from the line that the convert deck prints; exactly one."""
    found = []
    for line in log_text.splitlines():
        match = CONVERSION.match(line.strip())
        if match:
            try:
                found.append((int(match.group(1)), int(match.group(2)), float(match.group(3))))
            except ValueError as error:
                raise MeasureError(f"unparsed conversion line: {line.strip()}") from error
    if len(found) != 1:
        raise MeasureError(f"the run's log holds {len(found)} conversion lines, not one")
    return found[0]


def header_from_deck(deck_text):
    """The corner's header that signoff put at the top of the run's deck: every line
    before the netlist's include. A post script is given SIGNOFF_HEADER but not the file."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        if NETLIST_INCLUDE.match(line.strip()):
            header = lines[:index]
            if not any(line.lower().startswith(".lib") for line in header) or \
                    not any(line.lower().startswith(".temp") for line in header):
                raise MeasureError("the run's deck has no corner header before its netlist")
            return "\n".join(header) + "\n"
    raise MeasureError("the run's deck does not include cells.spice")


def main():
    try:
        env = signoff_environment(["DIR", "NETLIST"])
    except MeasureError as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 2
    run_folder = Path(env["DIR"])
    folder = run_folder / "model"
    try:
        vector, code, ideal = conversion_of((run_folder / "run.log").read_text())
        if vector not in conversions.VECTORS:
            raise MeasureError(f"vector {vector} is not in the table")
        sign, x, y, vdiff = conversions.VECTORS[vector]
        if abs(conversions.ideal_code(sign, x, y, vdiff) - ideal) > 1e-4:
            raise MeasureError(f"vector {vector}: the deck's ideal {ideal} is not the table's")

        header = os.environ.get("SIGNOFF_HEADER", "")
        if not header or not Path(header).is_file():
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(header_from_deck((run_folder / "run.sp").read_text()))
        values = parameters.model_parameters(header, env["NETLIST"],
                                             ROOT / "cells" / "albite_core.spice",
                                             folder / "blocks")
        for name in parameters.BLOCK_FIGURES:
            print(f"model_{name} = {values[name]:.6g}")
        model_code, = conversions.convert([(sign, x, y, vdiff)], parameters.plusargs(values),
                                          folder)
    except (OSError, MeasureError, conversions.ModelError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    print(f"model_code = {model_code}")
    print(f"model_diff_lsb = {abs(model_code - code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
