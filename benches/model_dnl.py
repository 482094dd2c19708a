#!/usr/bin/env python3
"""Linearity and error of the charge-balance model, with its parameters from this corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from spicerun import MeasureError, signoff_environment  # noqa: E402
import conversions  # noqa: E402
import parameters  # noqa: E402

# x = y runs, and the ramp that brackets every transition at 1/8 LSB before ten halvings.
# It runs past full scale, where O1 clips, so that a gain error cannot hide an end code.
DNL_GAINS = (1, 15)
RAMP = (-1.2, 1.2, 1.0 / 1024)
HALVINGS = 10


def linearity(plusargs, folder, gain):
    """Worst |DNL| and its code at x = y = gain, positive sign."""
    def code_at(inputs):
        return conversions.convert([(0, gain, gain, vdiff) for vdiff in inputs], plusargs,
                                   folder / f"dnl_x{gain}")
    edges = conversions.transitions(code_at, *RAMP, HALVINGS)
    return conversions.dnl(edges)


def main():
    try:
        env = signoff_environment(["HEADER", "NETLIST", "DIR"])
    except MeasureError as error:
        print(f"model_dnl: {error}", file=sys.stderr)
        return 2
    folder = Path(env["DIR"])
    try:
        values = parameters.model_parameters(env["HEADER"], env["NETLIST"],
                                             ROOT / "cells" / "albite_core.spice",
                                             folder / "blocks")
        plusargs = parameters.plusargs(values)
        for name, value in values.items():
            print(f"{name} = {value:.6g}")

        vectors = conversions.grid()
        codes = conversions.convert(vectors, plusargs, folder / "grid")
        error, (sign, x, y, vdiff) = conversions.worst_error(vectors, codes)
        print(f"grid_vectors = {len(vectors)}")
        print(f"grid_worst_x = {-x if sign else x}")
        print(f"grid_worst_y = {y}")
        print(f"grid_worst_vdiff_v = {vdiff:.6f}")
        print(f"grid_error_lsb = {error:.6f}")
        print(f"grid_rounding_misses = {conversions.rounding_misses(vectors, codes)}")

        worst = 0.0
        for gain in DNL_GAINS:
            value, code = linearity(plusargs, folder, gain)
            print(f"dnl_x{gain}_lsb = {value:.6f}")
            print(f"dnl_x{gain}_code = {code}")
            worst = max(worst, value)
        print(f"dnl_lsb = {worst:.6f}")
    except (MeasureError, conversions.ModelError) as error:
        print(f"model_dnl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
