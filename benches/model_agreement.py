#!/usr/bin/env python3
"""The model on the input of one convert run, against the code that the transistors gave."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from spicerun import MeasureError, signoff_environment  # noqa: E402
import conversions  # noqa: E402
import parameters  # noqa: E402

VDIFF_RANGE = (-1.5, 2.1)  # VIN from 0 V to the highest VDDA, 3.6 V
CONVERSION = re.compile(
    r"^conversion: vector (?P<vector>\d+), sign (?P<sign>[01]), x (?P<x>\d+), y (?P<y>\d+), "
    r"VIN - VCM (?P<vdiff>\S+) V, code (?P<code>-?\d+), "
    r"(?:ideal (?P<ideal>\S+), error (?P<error>\S+) LSB|(?P<refused>ERR))$")
ANALOG_OUTPUT = re.compile(
    r"^analog output: code (?P<code>-?\d+), AOUT - VCM (?P<aout>\S+) V, VREF (?P<vref>\S+) V, "
    r"error (?P<error>\S+) LSB$")
NETLIST_INCLUDE = re.compile(r"^\.include\s+\"?cells\.spice\"?\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Conversion:
    vector: int
    sign: int
    x: int
    y: int
    vdiff: float
    code: int
    ideal: float = None  # None when the sequencer refused the input with ERR

    @property
    def refused(self):
        return self.ideal is None


def parse_conversion(line):
    """The fields of one conversion line; a garbled or inconsistent one is an error."""
    match = CONVERSION.match(line.strip())
    if not match:
        raise MeasureError(f"garbled conversion line: {line.strip()}")
    try:
        conversion = Conversion(int(match["vector"]), int(match["sign"]), int(match["x"]),
                                int(match["y"]), float(match["vdiff"]), int(match["code"]),
                                None if match["refused"] else float(match["ideal"]))
        error_lsb = None if match["refused"] else float(match["error"])
    except ValueError as problem:
        raise MeasureError(f"unparsed conversion line: {line.strip()}") from problem
    numbers = [conversion.vdiff] + ([conversion.ideal, error_lsb] if error_lsb is not None else [])
    if not all(math.isfinite(number) for number in numbers):
        raise MeasureError(f"a number of the conversion line is not finite: {line.strip()}")
    if conversion.x > 15 or conversion.y > 15:
        raise MeasureError(f"x or y beyond 15: {line.strip()}")
    if not VDIFF_RANGE[0] <= conversion.vdiff <= VDIFF_RANGE[1]:
        raise MeasureError(f"VIN - VCM beyond the input range: {line.strip()}")
    if abs(conversion.code) > conversions.FULL_SCALE:
        raise MeasureError(f"code beyond full scale: {line.strip()}")
    if conversion.refused:
        if conversion.y != 0 or conversion.code != 0:
            raise MeasureError(f"ERR at y = {conversion.y} with code {conversion.code}, "
                               f"where only y = 0 is refused, with code 0")
        return conversion
    if conversion.y == 0:
        raise MeasureError("y = 0 was converted, where the sequencer must refuse it with ERR")
    # The deck echoes six significant digits, so the checks allow for their rounding.
    expected = conversions.ideal_code(conversion.sign, conversion.x, conversion.y, conversion.vdiff)
    tolerance = 1e-4 + 2e-5 * abs(expected)
    if abs(expected - conversion.ideal) > tolerance:
        raise MeasureError(f"the deck's ideal {conversion.ideal} is not {expected:.6g}, "
                           f"that of its own input")
    if abs(abs(conversion.code - conversion.ideal) - error_lsb) > tolerance:
        raise MeasureError(f"the deck's error {error_lsb} is not |code - ideal|")
    return conversion


def conversion_of(log_text):
    """The conversion that the convert deck prints, exactly once."""
    lines = [line for line in log_text.splitlines() if line.strip().startswith("conversion:")]
    if len(lines) != 1:
        raise MeasureError(f"the run's log holds {len(lines)} conversion lines, not one")
    return parse_conversion(lines[0])


def analog_output_of(log_text, code):
    """AOUT - VCM in LSB of VREF/128 that the deck printed for its code, or None when
    the run ended before the hold; more than one line, a garbled one, or one for another
    code fails."""
    lines = [line.strip() for line in log_text.splitlines()
             if line.strip().startswith("analog output:")]
    if not lines:
        return None
    if len(lines) > 1:
        raise MeasureError(f"the run's log holds {len(lines)} analog output lines, not one")
    match = ANALOG_OUTPUT.match(lines[0])
    if not match:
        raise MeasureError(f"garbled analog output line: {lines[0]}")
    try:
        printed_code = int(match["code"])
        aout, vref, error = float(match["aout"]), float(match["vref"]), float(match["error"])
    except ValueError as problem:
        raise MeasureError(f"unparsed analog output line: {lines[0]}") from problem
    if not all(math.isfinite(number) for number in (aout, vref, error)) or not 0.5 < vref < 1.5:
        raise MeasureError(f"a number of the analog output line is out of range: {lines[0]}")
    if printed_code != code:
        raise MeasureError(f"the analog output line is for code {printed_code}, "
                           f"the conversion gave {code}")
    lsb = aout * 128.0 / vref
    if abs(abs(lsb - code) - error) > 1e-3 + 2e-5 * abs(lsb):
        raise MeasureError(f"the deck's AOUT error {error} is not |AOUT - code|")
    return lsb


def model_refuses(vector, plusargs, folder):
    """True when the model answers the vector with ERR, False when it gives a code."""
    try:
        conversions.convert([vector], plusargs, folder)
    except conversions.ModelError:
        log = Path(folder) / "model.log"
        lines = log.read_text().splitlines() if log.is_file() else []
        if "z = error" in lines and "vectors = 1" in lines:
            return True
        raise
    return False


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
        conversion = conversion_of((run_folder / "run.log").read_text())
        vector = (conversion.sign, conversion.x, conversion.y, conversion.vdiff)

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
        plusargs = parameters.plusargs(values)

        # REFUSED INPUT
        # At y = 0 the transistors gave ERR with code 0; the model must refuse it as well.
        if conversion.refused:
            if not model_refuses(vector, plusargs, folder):
                raise MeasureError("the model converted y = 0, which the transistors refused")
            print("model_agreement: the model refused y = 0 as well", file=sys.stderr)
            print("model_diff_lsb = 0")
            return 0

        (model_code, model_aout), = conversions.convert_with_aout([vector], plusargs, folder)
        aout_lsb = analog_output_of((run_folder / "run.log").read_text(), conversion.code)
    except (OSError, MeasureError, conversions.ModelError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        return 1
    print(f"model_code = {model_code}")
    print(f"model_diff_lsb = {abs(model_code - conversion.code)}")

    # ANALOG OUTPUT
    # Both from VCM in LSB of their own VREF, so the bench's VCM and VREF cancel.
    if aout_lsb is not None:
        model_lsb = (model_aout - conversions.VCM) * 128.0 / conversions.VREF
        print(f"model_aout_lsb = {model_lsb:.6f}")
        print(f"model_aout_diff_lsb = {abs(model_lsb - aout_lsb):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
