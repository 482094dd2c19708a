#!/usr/bin/env python3
"""Settling of A1's output to 0.5 LSB after the three hardest steps of a conversion.

Reads o1.txt (time and O1, as ngspice's wrdata writes them) from $SIGNOFF_DIR and prints
the time from each event's clock edge until O1 stays within the band around its value
at the end of the phase, and the worst of them as t_settle_ns.
"""

import sys
from pathlib import Path

from spicerun import MeasureError, signoff_environment

BAND = 0.5 / 128          # 0.5 LSB at O1, VREF = 1 V

# clock edge, and the instant the phase's value is taken (just before the next edge)
EVENTS = {
    "sample_transfer": (1.5e-6, 1.995e-6),
    "polarity_reset": (3.0e-6, 3.995e-6),
    "msb_trial": (4.0e-6, 4.495e-6),
}


def read_wave(path):
    """Time and value columns of a wrdata file; anything else in it is an error."""
    times, values = [], []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unparsed line {line!r}") from error
    if len(times) < 2:
        raise MeasureError(f"{path}: no waveform")
    if any(b < a for a, b in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return times, values


def value_at(times, values, instant):
    if not times[0] <= instant <= times[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= instant:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (instant - t0) / (t1 - t0)
    return values[-1]


def settle_time(times, values, start, final_instant, band=BAND):
    """Seconds from start until the wave stays within band of its value at final_instant."""
    if final_instant <= start:
        raise MeasureError("the final instant must follow the event")
    final = value_at(times, values, final_instant)
    last_outside = start
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 <= start or t0 >= final_instant:
            continue
        outside0 = abs(values[index - 1] - final) > band
        outside1 = abs(values[index] - final) > band
        if outside1 and t1 <= final_instant:
            last_outside = max(last_outside, t1)
        elif outside0 and not outside1:
            # entering the band between two points: interpolate the crossing
            v0, v1 = values[index - 1], values[index]
            edge = final + band if v0 > final else final - band
            crossing = t0 + (t1 - t0) * (edge - v0) / (v1 - v0)
            last_outside = max(last_outside, crossing)
    return last_outside - start


def worst(settles):
    """The event whose settling takes longest."""
    return max(settles, key=settles.get)


def main():
    try:
        folder = signoff_environment(["DIR"])["DIR"]
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 2
    try:
        times, values = read_wave(Path(folder) / "o1.txt")
        settles = {name: settle_time(times, values, start, end)
                   for name, (start, end) in EVENTS.items()}
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, seconds in settles.items():
        print(f"{name}_ns = {seconds * 1e9:.2f}")
    print(f"t_settle_ns = {settles[worst(settles)] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
