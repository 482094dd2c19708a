#!/usr/bin/env python3
"""Flow figures of the sequencer from the router's DRC report and final_checks.tcl's log."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SWITCH_CELL = "sg13g2_buf_2"

# every switch drive of albite_ctrl, bit by bit
SWITCH_WIDTHS = {
    "res": 1, "zf": 1, "hold": 1, "cc": 1, "clamp": 1,
    "xtop": 4, "ytop": 4, "xin": 4, "yo1": 4, "zmove": 8, "fo1": 1,
    "store": 1, "sample_p2": 1, "sample_p1": 1, "hold_pos": 1, "hold_neg": 1,
}


class FigureError(Exception):
    pass


def switch_ports():
    ports = []
    for name, width in SWITCH_WIDTHS.items():
        ports += [name] if width == 1 else [f"{name}[{bit}]" for bit in range(width)]
    return ports


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error


# DRC REPORT

def count_drc(text):
    """Markers in a TritonRoute DRC report; an empty report has none."""
    types = boxes = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            types += 1
        elif re.match(r"\s+bbox = \(", line):
            boxes += 1
        elif not re.match(r"\s+\S", line):
            raise FigureError(f"DRC report line {number} not understood: {line!r}")
    if types != boxes:
        raise FigureError(f"DRC report has {types} violations but {boxes} boxes")
    return types


# FINAL CHECKS LOG

def parse_checks(text):
    """Slacks by corner, routing counts, cell counts and output drivers from the log."""
    slack = {"setup": {}, "hold": {}}
    counts = {}
    drivers = {}
    setup_lines = None
    in_setup = False
    for line in text.splitlines():
        if line == "== check_setup":
            setup_lines = []
            in_setup = True
            continue
        if line == "== end check_setup":
            in_setup = False
            continue
        if in_setup:
            if line.strip():
                setup_lines.append(line)
            continue
        words = line.split()
        if not words:
            continue
        if words[0] in ("setup_slack", "hold_slack"):
            if len(words) != 3 or words[1] not in CORNERS:
                raise FigureError(f"slack line not understood: {line!r}")
            slack[words[0][:-6]][words[1]] = number(words[2], line)
        elif words[0] in ("unrouted_nets", "antenna_violations", "cells", "fill_cells"):
            if len(words) != 2 or not words[1].isdigit():
                raise FigureError(f"count line not understood: {line!r}")
            counts[words[0]] = int(words[1])
        elif words[0] == "driver":
            if len(words) != 4:
                raise FigureError(f"driver line not understood: {line!r}")
            drivers[words[1]] = (words[2], words[3])
    if setup_lines is None or in_setup:
        raise FigureError("the check_setup section is missing or unfinished")
    if setup_lines:
        raise FigureError("check_setup reports problems: " + "; ".join(setup_lines))
    for kind in slack:
        for corner in CORNERS:
            if corner not in slack[kind]:
                raise FigureError(f"no {kind} slack at the {corner} corner")
    for name in ("unrouted_nets", "antenna_violations", "cells"):
        if name not in counts:
            raise FigureError(f"no {name} line")
    return slack, counts, drivers


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise FigureError(f"not a number in {line!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise FigureError(f"no finite slack in {line!r}")
    return value


def worst(by_corner):
    """The least slack and the corner where it was found."""
    corner = min(by_corner, key=by_corner.get)
    return by_corner[corner], corner


def switch_drivers(drivers):
    """Driver of every switch output; a port that is missing or driven otherwise fails."""
    found = {}
    wrong = []
    for port in switch_ports():
        if port not in drivers:
            wrong.append(f"{port} has no driver line")
            continue
        found[port] = drivers[port]
        if drivers[port][0] != SWITCH_CELL:
            wrong.append(f"{port} is driven by {drivers[port][0]} {drivers[port][1]}")
    return found, wrong


# FIGURES

def figures(drc_text, checks_text):
    """Figures to print, the switch drivers, and what is wrong with them."""
    markers = count_drc(drc_text)
    slack, counts, drivers = parse_checks(checks_text)
    setup, setup_corner = worst(slack["setup"])
    hold, hold_corner = worst(slack["hold"])
    found, wrong = switch_drivers(drivers)
    values = {
        "route_violations": markers + counts["antenna_violations"] + counts["unrouted_nets"],
        "drc_markers": markers,
        "antenna_violations": counts["antenna_violations"],
        "unrouted_nets": counts["unrouted_nets"],
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }
    for corner in CORNERS:
        values[f"setup_slack_{corner}_ns"] = slack["setup"][corner]
        values[f"hold_slack_{corner}_ns"] = slack["hold"][corner]
    values["cells"] = counts["cells"]
    values["switch_outputs_buf_2"] = sum(cell == SWITCH_CELL for cell, _ in found.values())
    notes = [f"worst setup at {setup_corner}, worst hold at {hold_corner}"]
    return values, found, wrong, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--checks", required=True, help="final_checks.tcl's log")
    args = parser.parse_args(argv)
    try:
        values, found, wrong, notes = figures(read_text(args.drc), read_text(args.checks))
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for port, (cell, instance) in found.items():
        print(f"switch driver: {port} {cell} {instance}")
    for note in notes:
        print(f"note: {note}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if wrong:
        for line in wrong:
            print(f"flow figures: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
