#!/usr/bin/env python3
"""Code at VIN = VCM for x = y = 1, from a search of the sign decision.

Each step is a short run of the whole converter from 0 V supplies to the end of ZERO
phase 2, in an ngspice process of its own: d_cosim's Icarus instance does not come back
after a reset, so alterparam and reset cannot serve. Every run loads the sample's own
header, whose seed gives the same mismatch draw each time, and prints the capacitance
of two MIM units; the sample fails if they change between steps.
"""

import os
import sys
from pathlib import Path

from spicerun import MeasureError, run_deck, signoff_environment

LSB = 1.0 / 128           # at VIN for x = y = 1, VREF = 1 V
HALVINGS = 5

DECK = """albite-ratio sign decision at VIN - VCM = {vdiff:.9e}
.include {header}
.include {netlist}
.include {root}/cells/albite_core.spice
.include {root}/benches/albite_logic.inc
.include {root}/benches/albite_bench.inc
.model albite_ctrl_model d_cosim simulation="ivlng" sim_args=["{root}/build/rtl/albite_ctrl.vvp"]
.param xneg = 0
.param xmag = 1
.param ymag = 1
.param vdiff = {vdiff:.9e}
.control
save v(dec)
tran 2n 2.99u
meas tran dec_level find v(dec) at = 2.98u
let unit_z_ff = @c.xcore.xzf.xcf_0.c1[capacitance] * 1e15
let unit_y_ff = @c.xcore.xxy.xcy0_0.c1[capacitance] * 1e15
print unit_z_ff
print unit_y_ff
.endc
.end
"""


def search(decide, lsb=LSB, halvings=HALVINGS):
    """Threshold of VIN - VCM where the decision turns positive.

    decide(v) is True when the converter reads VIN - VCM = v as positive. The bracket is
    one LSB either side of zero, checked at both ends first; a threshold outside it is
    reported at the bracket's edge together with bracketed = False.
    """
    low, high = -lsb, lsb
    if decide(low):
        return low, False
    if not decide(high):
        return high, False
    for _ in range(halvings):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2, True


def code_at_vcm(threshold, lsb=LSB):
    """The code that VIN = VCM reads, resolved below one LSB: minus the threshold in LSB."""
    return -threshold / lsb


class Runner:
    def __init__(self, root, header, netlist, folder, vddd):
        self.root = Path(root)
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.threshold = vddd / 2
        self.draw = None
        self.steps = 0

    def __call__(self, vdiff):
        folder = self.folder / f"step{self.steps}"
        self.steps += 1
        deck = DECK.format(vdiff=vdiff, header=self.header, netlist=self.netlist,
                           root=self.root)
        values = run_deck(folder, deck, ["dec_level", "unit_z_ff", "unit_y_ff"])
        draw = (values["unit_z_ff"], values["unit_y_ff"])
        if self.draw is None:
            self.draw = draw
        elif draw != self.draw:
            raise MeasureError(f"mismatch draw changed between steps: {self.draw} then {draw}")
        return values["dec_level"] > self.threshold


def main():
    try:
        env = signoff_environment(["HEADER", "NETLIST", "DIR", "VDDD"])
        runner = Runner(os.getcwd(), env["HEADER"], env["NETLIST"], env["DIR"],
                        float(env["VDDD"]))
    except (MeasureError, ValueError) as error:
        print(f"zero: {error}", file=sys.stderr)
        return 2
    try:
        threshold, bracketed = search(runner)
    except MeasureError as error:
        print(f"zero: {error}", file=sys.stderr)
        return 1
    print(f"code_lsb = {code_at_vcm(threshold):.4f}")
    print(f"offset_mv = {threshold * 1000:.4f}")
    print(f"unit_ff = {runner.draw[0]:.6f}")
    print(f"bracketed = {int(bracketed)}")
    print(f"runs = {runner.steps}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
