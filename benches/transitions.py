#!/usr/bin/env python3
"""The first code transitions either side of zero at x = y = 1, by whole conversions."""

import os
import sys
from pathlib import Path

from spicerun import MeasureError, run_deck, signoff_environment
from zero import LSB, STEP, search

VECTOR_START = "* VECTORS"
VECTOR_END = ".param ideal_raw"

# name, ideal transition in LSB, and the test of a code above it
TRANSITIONS = {
    "positive": (+0.5, lambda code: code >= 1),
    "negative": (-0.5, lambda code: code > -1),
}


def conversion_deck(template, vdiff, header, netlist, root):
    """convert.sp at x = y = 1 and VIN - VCM = vdiff, with the run's header and netlist."""
    if VECTOR_START not in template or VECTOR_END not in template:
        raise MeasureError("benches/convert.sp has lost its VECTORS block")
    title, rest = template.split("\n", 1)
    before, after = rest.split(VECTOR_START, 1)
    after = after[after.index(VECTOR_END):]
    vector = (f"{VECTOR_START}\n.param vector = 0\n.param xneg = 0\n.param xmag = 1\n"
              f".param ymag = 1\n.param vdiff = {vdiff:.9e}\n")
    text = (f"albite-ratio one conversion at x = y = 1, VIN - VCM = {vdiff:.9e}\n"
            f".include {header}\n.include {netlist}\n" + before + vector + after)
    text = text.replace("$ROOT/build/rtl/albite_ctrl.vvp", "albite_ctrl.vvp")
    return text.replace("$ROOT", str(root))


class Converter:
    """One ngspice process a conversion; returns the signed code."""

    def __init__(self, root, header, netlist, folder):
        self.root = Path(root)
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.template = (self.root / "benches/convert.sp").read_text()
        self.runs = 0

    def __call__(self, vdiff):
        folder = self.folder / f"conversion{self.runs}"
        self.runs += 1
        folder.mkdir(parents=True, exist_ok=True)
        # ngspice lowers the case of quoted paths, so the logic is linked in lower case
        link = folder / "albite_ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(self.root / "build/rtl/albite_ctrl.vvp")
        deck = conversion_deck(self.template, vdiff, self.header, self.netlist, self.root)
        code = int(round(run_deck(folder, deck, ["code"])["code"]))
        print(f"transitions: {vdiff * 1000:+.6f} mV gives code {code}", file=sys.stderr)
        return code


def main():
    try:
        env = signoff_environment(["HEADER", "NETLIST", "DIR"])
        convert = Converter(os.getcwd(), env["HEADER"], env["NETLIST"], env["DIR"])
        for name, (ideal, above) in TRANSITIONS.items():
            centre = ideal * LSB
            threshold, widened = search(lambda v: above(convert(centre + v)))
            edge = (centre + threshold) / LSB
            print(f"{name}_lsb = {edge:.7f}")
            print(f"{name}_error_lsb = {edge - ideal:.7f}")
            print(f"{name}_widened = {widened}")
    except (MeasureError, ValueError, OSError) as error:
        print(f"transitions: {error}", file=sys.stderr)
        return 1
    print(f"step_lsb = {STEP:.7f}")
    print(f"conversions = {convert.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
