#!/usr/bin/env python3
"""Parasitic coupling between an array's summing nets and its switching nets, from the extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

from spicerun import MeasureError, signoff_environment

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def capacitance(text):
    """Farads from a SPICE value such as 1.5f, 0.2e-15 or 3.1fF."""
    match = VALUE.match(text.strip())
    if not match:
        raise MeasureError(f"unparsed capacitance {text!r}")
    number, unit = float(match.group(1)), match.group(2).lower()
    if unit.startswith("meg"):
        return number * 1e6
    if unit and unit[0] in SUFFIXES:
        return number * SUFFIXES[unit[0]]
    if unit in ("", "f"):
        return number
    raise MeasureError(f"unparsed capacitance {text!r}")


def lines_of(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasureError("continuation line with nothing before it")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def plain_capacitors(text):
    """(net, net, farads) for every plain capacitor; the MIM units are subcircuits and stay out."""
    capacitors = []
    for line in lines_of(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise MeasureError(f"capacitor line too short: {line!r}")
        value = fields[3]
        if "=" in value:
            value = value.split("=", 1)[1]
        capacitors.append((fields[1], fields[2], capacitance(value)))
    return capacitors


def own_plates(a, b):
    """True for a bit's top and bottom plate (xtop2 and xbot2): that is the capacitor, not coupling."""
    return "top" in a.lower() and a.lower().replace("top", "bot", 1) == b.lower()


def coupling(capacitors, top, bottom, skip_own=False):
    """Total coupling between the two net groups, and each top net's share, in farads."""
    top_net = re.compile(top, re.IGNORECASE)
    bottom_net = re.compile(bottom, re.IGNORECASE)
    total = 0.0
    per_net = {}
    for first, second, farads in capacitors:
        for a, b in ((first, second), (second, first)):
            if top_net.fullmatch(a) and bottom_net.fullmatch(b) and not top_net.fullmatch(b):
                if skip_own and own_plates(a, b):
                    continue
                total += farads
                per_net[a] = per_net.get(a, 0.0) + farads
    return total, per_net


def worst(per_net):
    """The top net with the most coupling."""
    if not per_net:
        raise MeasureError("no top net couples to any bottom net")
    return max(per_net, key=per_net.get)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", required=True, help="regular expression of the summing nets")
    parser.add_argument("--bottom", required=True, help="regular expression of the switching nets")
    parser.add_argument("--require", default="", help="regular expression: some net must match it")
    parser.add_argument("--skip-own", action="store_true", help="leave out each top plate's capacitance to its own bottom plate")
    arguments = parser.parse_args()
    try:
        netlist = Path(signoff_environment(["NETLIST"])["NETLIST"])
        text = netlist.read_text()
        capacitors = plain_capacitors(text)
        if not capacitors:
            raise MeasureError(f"{netlist}: no plain capacitor, so nothing was extracted")
        if arguments.require:
            wanted = re.compile(arguments.require, re.IGNORECASE)
            if not any(wanted.fullmatch(n) for c in capacitors for n in c[:2]):
                raise MeasureError(f"{netlist}: no capacitor on a net matching {arguments.require}")
        total, per_net = coupling(capacitors, arguments.top, arguments.bottom, arguments.skip_own)
    except (MeasureError, OSError) as error:
        print(f"array_coupling: {error}", file=sys.stderr)
        return 1
    for net in sorted(per_net):
        print(f"coupling_af_{net.lower()} = {per_net[net] * 1e18:.2f}")
    if per_net:
        print(f"worst_net_af = {per_net[worst(per_net)] * 1e18:.2f}")
    print(f"coupling_af = {total * 1e18:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
