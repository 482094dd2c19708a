#!/usr/bin/env python3
"""Records of the charge-balance model at one corner: transfer curves with DNL and INL, AOUT
against code, and the conversion error over capacitor mismatch."""

import math
import random
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from spicerun import MeasureError, signoff_environment  # noqa: E402
import conversions  # noqa: E402
import model_dnl  # noqa: E402
import parameters  # noqa: E402

LSB_V = conversions.VREF / 128.0

# name, x, y of the transfer curves, positive sign
CURVES = (("x1y1", 1, 1), ("x15y15", 15, 15), ("x15y1", 15, 1))

# kit cap_cmim: 1 % / sqrt(area in um2), one draw per device
MIM_MISMATCH = 0.01
DRAWS = 1000
SEED = 1

# Coarse grid for the draws: both signs, x and y in GRID_GAINS, and ideal codes a quarter
# LSB above every twelfth code from -126 to +126, within +-1.5 V. A quarter LSB keeps each
# vector off a code edge, so an exact converter reads 0.25 LSB on every one of them.
GRID_GAINS = (1, 2, 4, 8, 15)
GRID_CODES = range(-126, 127, 12)
GRID_OFFSET = 0.25
VDIFF_LIMIT = 1.5

# Each draw also places the code edge nearest each of the eight vectors, by a ramp of
# EDGE_STEPS steps either side of its ideal place, 1/EDGE_DIVISION LSB apart.
EDGE_STEPS = 96
EDGE_DIVISION = 64

# the transistor mismatch record's vectors and the code that every sample gave
RECORD_CODES = {2: 126, 5: -125}


# TRANSFER AND LINEARITY

def curve_edges(plusargs, folder, x, y):
    """Every code transition at x, y (positive sign), in volts, as model_dnl finds them."""
    scale = y / x
    low, high, step = (value * scale for value in model_dnl.RAMP)

    def code_at(inputs):
        return conversions.convert([(0, x, y, vdiff) for vdiff in inputs], plusargs, folder)
    return conversions.transitions(code_at, low, high, step, model_dnl.HALVINGS)


def linearity_table(edges, lsb):
    """Rows (code, input, DNL, INL) for each transition, with the worst |DNL| and |INL|.

    Row c is the transition into code c. Its DNL is that of code c by the mean code width,
    and its INL the transition's distance in LSB from the line through the end transitions.
    The end code has one edge only, so its DNL is None. Returns rows, (worst DNL, code),
    (worst INL, code).
    """
    codes = sorted(edges)
    if len(codes) < 3:
        raise conversions.ModelError("too few transitions for a linearity table")
    missing = [code for code in codes if edges[code] is None]
    if missing:
        raise conversions.ModelError(f"the ramp never crossed the transition into code {missing[0]}")
    first, last = edges[codes[0]], edges[codes[-1]]
    mean = (last - first) / (len(codes) - 1)
    if mean <= 0:
        raise conversions.ModelError("the transitions do not rise with the input")
    rows = []
    for index, code in enumerate(codes):
        inl = (edges[code] - first) / mean - index
        dnl = None
        if index + 1 < len(codes):
            dnl = max((edges[codes[index + 1]] - edges[code]) / mean - 1.0, -1.0)
        rows.append((code, edges[code] / lsb, dnl, inl))
    worst_dnl = max((row for row in rows if row[2] is not None), key=lambda row: abs(row[2]))
    worst_inl = max(rows, key=lambda row: abs(row[3]))
    return rows, (abs(worst_dnl[2]), worst_dnl[0]), (abs(worst_inl[3]), worst_inl[0])


def write_table(path, rows, lsb, title):
    """The table as text: input in volts, code, DNL and INL in LSB, nan for the end code."""
    lines = [f"# {title}", "# vdiff_v code dnl_lsb inl_lsb"]
    for code, input_lsb, dnl, inl in rows:
        dnl_text = "nan" if dnl is None else f"{dnl:.6f}"
        lines.append(f"{input_lsb * lsb:.9f} {code} {dnl_text} {inl:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ANALOG OUTPUT

def aout_table(plusargs, folder):
    """(code, AOUT - (VCM + code VREF/128) in LSB) at x = y = 1 for every code, each input
    at the centre of its code."""
    vectors = [(0, 1, 1, code * LSB_V) for code in range(-126, 127)]
    results = conversions.convert_with_aout(vectors, plusargs, folder)
    rows = []
    for (_, _, _, vdiff), (code, aout) in zip(vectors, results):
        if code != round(vdiff / LSB_V):
            raise MeasureError(f"the model gave code {code} at the centre of code "
                               f"{round(vdiff / LSB_V)}")
        rows.append((code, conversions.aout_error_lsb(code, aout)))
    return rows


# CAPACITOR MISMATCH

def unit_sigma(size):
    """Relative one-sigma mismatch of one cap_cmim of size (w, l) in metres."""
    width, length = size
    return MIM_MISMATCH / math.sqrt(width * 1e6 * length * 1e6)


def mismatch_draw(values, units, mim_farads, rng):
    """The parameters with every MIM device of every bit drawn once about its kit value.

    Only the MIM part of a bit moves; fringe and wiring between the plates keep their
    extracted value.
    """
    drawn = dict(values)
    for name, sizes in units.items():
        if name not in drawn:
            raise MeasureError(f"no parameter {name} for its MIM devices")
        for size in sizes:
            if size not in mim_farads:
                raise MeasureError(f"no value for the cap_cmim of size {size}")
            drawn[name] += mim_farads[size] * 1e15 * unit_sigma(size) * rng.gauss(0.0, 1.0)
    return drawn


def coarse_grid():
    """Vectors of the coarse grid, (sign, x, y, vdiff)."""
    vectors = []
    for sign in (0, 1):
        for x in GRID_GAINS:
            for y in GRID_GAINS:
                for code in GRID_CODES:
                    ideal = code + GRID_OFFSET
                    vdiff = (-1 if sign else 1) * ideal * y * conversions.VREF / (128.0 * x)
                    if abs(vdiff) <= VDIFF_LIMIT:
                        vectors.append((sign, x, y, vdiff))
    return vectors


def nearest_edge(sign, x, y, vdiff):
    """The ideal code edge nearest the vector, in code magnitude (126.5 at most)."""
    magnitude = abs(conversions.ideal_code(sign, x, y, vdiff))
    return min(math.floor(magnitude) + 0.5, conversions.FULL_SCALE - 0.5)


def edge_ramp(vector):
    """(edge, direction, vectors) of the ramp across the edge nearest the vector.

    The ramp keeps the vector's sign, x, y and the sign of its input (direction), and
    runs the input from EDGE_STEPS steps below the ideal edge to as many above it.
    """
    sign, x, y, vdiff = vector
    edge = nearest_edge(*vector)
    direction = -1 if vdiff < 0 else 1
    scale = direction * y * conversions.VREF / (128.0 * x)
    ramp = [(sign, x, y, scale * (edge + step / EDGE_DIVISION))
            for step in range(-EDGE_STEPS, EDGE_STEPS + 1)]
    return edge, direction, ramp


def edge_shift(edge, direction, sign, codes):
    """Place of the edge in LSB from its ideal, from the codes of its ramp.

    The magnitude in the ramp's direction must rise past the edge exactly once within
    the ramp; anything else fails.
    """
    magnitudes = [code * direction * (-1 if sign else 1) for code in codes]
    if len(magnitudes) != 2 * EDGE_STEPS + 1:
        raise conversions.ModelError(f"the edge ramp has {len(magnitudes)} codes")
    if magnitudes[0] > edge or magnitudes[-1] < edge:
        raise conversions.ModelError(f"the edge at {edge} LSB lies outside its ramp")
    crossings = [index for index in range(1, len(magnitudes))
                 if (magnitudes[index - 1] < edge) != (magnitudes[index] < edge)]
    if len(crossings) != 1:
        raise conversions.ModelError(f"the edge at {edge} LSB is crossed {len(crossings)} times")
    return (crossings[0] - 0.5 - EDGE_STEPS) / EDGE_DIVISION


def spread(samples):
    """Mean, sample sigma and mean + 3 sigma."""
    if len(samples) < 2:
        raise conversions.ModelError("a spread needs at least two draws")
    mean = statistics.fmean(samples)
    sigma = statistics.stdev(samples)
    return mean, sigma, mean + 3.0 * sigma


def worst_draw(errors):
    """Index of the largest error, the first one on a tie."""
    if not errors:
        raise conversions.ModelError("no draws to pick from")
    return max(range(len(errors)), key=errors.__getitem__)


def code_name(code):
    return f"m{-code}" if code < 0 else str(code)


# RUN

def print_spread(name, samples):
    mean, sigma, three = spread(samples)
    index = worst_draw(samples)
    print(f"{name}_mean_lsb = {mean:.6f}")
    print(f"{name}_sigma_lsb = {sigma:.6f}")
    print(f"{name}_3sigma_lsb = {three:.6f}")
    print(f"{name}_max_lsb = {samples[index]:.6f}")
    print(f"{name}_worst_draw = {index}")
    return index


def records(env):
    folder = Path(env["DIR"])
    netlist_text = Path(env["NETLIST"]).read_text()
    blocks, mim_farads = parameters.block_runs(env["HEADER"], env["NETLIST"], folder / "blocks")
    capacitances = parameters.map_capacitors(netlist_text, mim_farads)
    core = (ROOT / "cells" / "albite_core.spice").read_text()
    values = parameters.combine(capacitances, blocks, parameters.wire_loads(core, "sn"))
    units = parameters.mim_units(netlist_text)
    plusargs = parameters.plusargs(values)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    # transfer curves
    for name, x, y in CURVES:
        lsb = y * conversions.VREF / (128.0 * x)
        edges = curve_edges(plusargs, folder / f"curve_{name}", x, y)
        rows, (dnl, dnl_code), (inl, inl_code) = linearity_table(edges, lsb)
        write_table(folder / f"transfer_{name}.txt", rows, lsb,
                    f"model transfer at x = {x}, y = {y}, {env['CORNER']}")
        print(f"transitions_{name} = {len(rows)}")
        print(f"dnl_{name}_lsb = {dnl:.6f}")
        print(f"dnl_{name}_code = {dnl_code}")
        print(f"inl_{name}_lsb = {inl:.6f}")
        print(f"inl_{name}_code = {inl_code}")
        if name == "x1y1":
            positive, negative = edges[1] / lsb, edges[0] / lsb
    print(f"positive_lsb = {positive:.7f}")
    print(f"positive_error_lsb = {positive - 0.5:.7f}")
    print(f"negative_lsb = {negative:.7f}")
    print(f"negative_error_lsb = {negative + 0.5:.7f}")

    # analog output
    rows = aout_table(plusargs, folder / "aout")
    lines = [f"# model AOUT at x = y = 1, {env['CORNER']}", "# code aout_error_lsb"]
    lines += [f"{code} {error:.6f}" for code, error in rows]
    (folder / "aout_x1y1.txt").write_text("\n".join(lines) + "\n")
    worst_code, worst_error = max(rows, key=lambda row: abs(row[1]))
    print(f"aout_worst_lsb = {worst_error:.6f}")
    print(f"aout_worst_code = {worst_code}")

    # mismatch draws
    eight = [conversions.VECTORS[number] for number in sorted(conversions.VECTORS)]
    grid = coarse_grid()
    ramps = [edge_ramp(vector) for vector in eight]
    ramp_vectors = [vector for _, _, ramp in ramps for vector in ramp]
    rng = random.Random(SEED)
    vector_errors, grid_errors, worst_errors = [], [], []
    record_codes = {number: [] for number in RECORD_CODES}
    shifts = {number: [] for number in conversions.VECTORS}
    worst_shifts = []
    drawn_values = {"cx3": [], "cz7": []}
    summary = ["# draw vectors_error_lsb grid_error_lsb vector2_code vector5_code "
               "worst_edge_shift_lsb"]
    for draw in range(DRAWS):
        drawn = mismatch_draw(values, units, mim_farads, rng)
        for name in drawn_values:
            drawn_values[name].append(drawn[name])
        codes = conversions.convert(eight + grid + ramp_vectors, parameters.plusargs(drawn),
                                    folder / "draw")
        ramp_codes = codes[len(eight) + len(grid):]
        codes = codes[:len(eight) + len(grid)]
        length = 2 * EDGE_STEPS + 1
        for index, (edge, direction, _) in enumerate(ramps):
            shift = edge_shift(edge, direction, eight[index][0],
                               ramp_codes[index * length:(index + 1) * length])
            shifts[index + 1].append(shift)
        worst_shifts.append(max(abs(shifts[number][-1]) for number in shifts))
        vector_error, _ = conversions.worst_error(eight, codes[:len(eight)])
        grid_error, _ = conversions.worst_error(grid, codes[len(eight):])
        vector_errors.append(vector_error)
        grid_errors.append(grid_error)
        worst_errors.append(max(vector_error, grid_error))
        for number in RECORD_CODES:
            record_codes[number].append(codes[number - 1])
        summary.append(f"{draw} {vector_error:.4f} {grid_error:.4f} "
                       f"{codes[1]} {codes[4]} {worst_shifts[-1]:.4f}")
    (folder / "draws.txt").write_text("\n".join(summary) + "\n")

    print(f"draws = {DRAWS}")
    print(f"seed = {SEED}")
    print(f"grid_vectors = {len(grid)}")
    for name, samples in drawn_values.items():
        sizes = units[name]
        expected = math.sqrt(sum((mim_farads[size] * 1e15 * unit_sigma(size)) ** 2
                                 for size in sizes))
        print(f"{name}_sigma_ff = {expected:.6f}")
        print(f"{name}_draw_sigma_ff = {statistics.stdev(samples):.6f}")
    print_spread("vectors_error", vector_errors)
    print_spread("grid_error", grid_errors)
    index = print_spread("mismatch_error", worst_errors)
    print(f"mismatch_worst_vectors_error_lsb = {vector_errors[index]:.6f}")
    print(f"mismatch_worst_grid_error_lsb = {grid_errors[index]:.6f}")

    # edges by vector, signed, and the worst edge of each draw
    for number, samples in shifts.items():
        mean, sigma, _ = spread(samples)
        print(f"vector{number}_edge_lsb = {nearest_edge(*conversions.VECTORS[number]):.1f}")
        print(f"vector{number}_shift_mean_lsb = {mean:.6f}")
        print(f"vector{number}_shift_sigma_lsb = {sigma:.6f}")
    print_spread("edge_shift", worst_shifts)

    # the transistor record's vectors
    for number, expected in RECORD_CODES.items():
        codes = record_codes[number]
        ideal = conversions.ideal_code(*conversions.VECTORS[number])
        off = sum(1 for code in codes if code != expected)
        print(f"vector{number}_off_{code_name(expected)} = {off}")
        print(f"vector{number}_off_fraction = {off / len(codes):.4f}")
        print(f"vector{number}_error_mean_lsb = "
              f"{statistics.fmean(abs(code - ideal) for code in codes):.6f}")
        for code in sorted(set(codes)):
            print(f"vector{number}_code_{code_name(code)} = {codes.count(code)}")
    print(f"model_conversions = {DRAWS * (len(eight) + len(grid) + len(ramp_vectors))}")


def main():
    try:
        env = signoff_environment(["HEADER", "NETLIST", "DIR", "CORNER"])
        records(env)
    except (MeasureError, conversions.ModelError, OSError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
