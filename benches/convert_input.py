#!/usr/bin/env python3
"""The input of make convert, checked and turned into the --at arguments of signoff sim."""

import argparse
import re
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "albite.limits.toml"
VCM = Decimal("1.5")
VECTORS = range(1, 9)
MAGNITUDE = 15
INTEGER = re.compile(r"[+-]?\d+")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class InputError(ValueError):
    pass


def corner_supplies(limits=LIMITS):
    """VDDA of each corner, by name, from the limits file."""
    with open(limits, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    supplies = {corner["name"]: Decimal(str(corner["vdd"])) for corner in corners}
    if not supplies:
        raise InputError(f"{limits} names no corner")
    return supplies


def integer(name, text, low, high):
    if not INTEGER.fullmatch(text.strip()):
        raise InputError(f"{name} must be an integer from {low} to {high}, not '{text}'")
    value = int(text.strip())
    if not low <= value <= high:
        raise InputError(f"{name} must be an integer from {low} to {high}, not {value}")
    return value


def volts(name, text, low, high, corner):
    if not NUMBER.fullmatch(text.strip()):
        raise InputError(f"{name} must be a number of volts from {low} to {high}, not '{text}'")
    value = Decimal(text.strip())
    if not low <= value <= high:
        raise InputError(f"{name} must be from {low} V to {high} V at {corner}, not {value} V")
    return value


def parameters(corner, vector="", x="", y="", vin=""):
    """The deck's parameters for one conversion, by name.

    Empty strings are inputs not given. VECTOR, or X, Y and VIN together, may be given,
    and nothing given means vector 1.
    """
    supplies = corner_supplies()
    if corner not in supplies:
        raise InputError(f"there is no corner '{corner}'; there are: {', '.join(supplies)}")
    given = {name: text for name, text in (("X", x), ("Y", y), ("VIN", vin)) if text.strip()}
    if vector.strip() and given:
        raise InputError("give either VECTOR or X, Y and VIN, not both")
    if not given:
        number = integer("VECTOR", vector.strip() or "1", VECTORS.start, VECTORS.stop - 1)
        return {"vector": number}
    missing = [name for name in ("X", "Y", "VIN") if name not in given]
    if missing:
        raise InputError(f"X, Y and VIN go together; {' and '.join(missing)} missing")
    signed_x = integer("X", x, -MAGNITUDE, MAGNITUDE)
    magnitude_y = integer("Y", y, 0, MAGNITUDE)
    vin_volts = volts("VIN", vin, Decimal(0), supplies[corner], corner)
    return {"vector": 0, "xneg": int(signed_x < 0), "xmag": abs(signed_x),
            "ymag": magnitude_y, "vdiff": format(vin_volts - VCM, "f")}


def at_arguments(values):
    return [word for name, value in values.items() for word in ("--at", f"{name}={value}")]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--vector", default="")
    parser.add_argument("--x", default="")
    parser.add_argument("--y", default="")
    parser.add_argument("--vin", default="")
    args = parser.parse_args(argv)
    try:
        values = parameters(args.corner, args.vector, args.x, args.y, args.vin)
    except (InputError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 2
    print(" ".join(at_arguments(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
