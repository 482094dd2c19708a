#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

from spicerun import MeasureError, run_deck, signoff_environment

LSB = 1.0 / 128           # volts at VIN for x = y = 1, VREF = 1 V
SPAN = 0.125              # LSB either side of zero; the widest offset landed so far is 7/128
HALVINGS = 4
STEP = 2 * SPAN / 2 ** HALVINGS
WIDENINGS = 3             # out to about 3.6 LSB from zero

DECK = """albite-ratio sign decision at VIN - VCM = {vdiff:.9e}
.include {header}
.include {netlist}
.include {root}/cells/albite_core.spice
.include {root}/benches/albite_logic.inc
.include {root}/benches/albite_bench.inc
.model albite_ctrl_model d_cosim simulation="ivlng" sim_args=["albite_ctrl.vvp"]
.option klu
.param xneg = 0
.param xmag = 1
.param ymag = 1
.param vdiff = {vdiff:.9e}

* DRAW PROBE
* One Cz unit of the deck's own, off the converter. The draw is read here because the
* extracted arrays renumber their devices.
xprobe probe_top probe_bottom cap_cmim w=4.08u l=4.08u
rprobe_top probe_top 0 1g
rprobe_bottom probe_bottom 0 1g

.control
* XSPICE lowers trtol to 1 for its event devices; 7 is ngspice's own default for analog
set xtrtol=7
save v(dec)
* largest step 10 ns; the error control takes finer steps at every edge
tran 2n 2.99u 0 10n
meas tran dec_level find v(dec) at = 2.98u
let probe_ff = @c.xprobe.c1[capacitance] * 1e15
print probe_ff
.endc
.end
"""


def search(decide, lsb=LSB, span=SPAN, halvings=HALVINGS, widenings=WIDENINGS):
    """Threshold of VIN - VCM where decide(v) turns True, and the number of widenings.

    The first bracket is span LSB either side of zero, with no end checks. When every
    decision in a bracket goes the same way, its far end was never tried, so the search
    goes on in a bracket twice as wide beyond the last point tried, one more halving
    each time, and the step stays 2 span / 2 ** halvings.
    """
    low, high = -span * lsb, span * lsb
    low_tried = high_tried = False
    step = (high - low) / 2 ** halvings
    widened = 0
    while True:
        while high - low > 1.5 * step:
            middle = (low + high) / 2
            if decide(middle):
                high, high_tried = middle, True
            else:
                low, low_tried = middle, True
        if low_tried and high_tried:
            return (low + high) / 2, widened
        widened += 1
        if widened > widenings:
            edge = high if high_tried else low
            raise MeasureError(f"the decision never turned within {abs(edge) / lsb:.3f} LSB of zero")
        width = 2 * span * lsb * 2 ** widened
        if high_tried:
            low, low_tried = high - width, False
        else:
            high, high_tried = low + width, False


def code_at_vcm(threshold, lsb=LSB):
    """The code that VIN = VCM reads, resolved below one LSB: minus the threshold in LSB."""
    return -threshold / lsb


class Runner:
    """One ngspice process a step, from 0 V supplies to the ZERO decision.

    d_cosim's Icarus instance comes back without ports after a reset, so alterparam and
    reset cannot serve. Every step loads the sample's header, and a probe unit whose
    capacitance changes between steps fails the sample.
    """

    def __init__(self, root, header, netlist, folder, vddd):
        self.root = Path(root)
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.threshold = vddd / 2
        self.probe = None
        self.steps = 0
        self.fallbacks = 0
        self.seconds = 0.0

    def __call__(self, vdiff):
        folder = self.folder / f"step{self.steps}"
        self.steps += 1
        deck = DECK.format(vdiff=vdiff, header=self.header, netlist=self.netlist,
                           root=self.root)
        # ngspice lowers the case of the deck's text, quoted paths too, so the logic is
        # linked into the step's folder under a lower-case name
        folder.mkdir(parents=True, exist_ok=True)
        link = folder / "albite_ctrl.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(self.root / "build/rtl/albite_ctrl.vvp")
        start = time.monotonic()
        # every source of the step starts at 0 V (albite_bench.inc); at -40 C the
        # operating point there needs ngspice's transient fallback, as in convert
        values = run_deck(folder, deck, ["dec_level", "probe_ff"], zero_volt_start=True)
        seconds = time.monotonic() - start
        if "Transient op started" in (folder / "run.log").read_text():
            self.fallbacks += 1
        self.seconds += seconds
        if self.probe is None:
            self.probe = values["probe_ff"]
        elif values["probe_ff"] != self.probe:
            raise MeasureError(f"mismatch draw changed between steps: probe unit "
                               f"{self.probe} fF, then {values['probe_ff']} fF")
        positive = values["dec_level"] > self.threshold
        print(f"zero: step {self.steps} at {vdiff * 1000:+.6f} mV, dec {values['dec_level']:.3f} V,"
              f" {'positive' if positive else 'negative'}, {seconds:.0f} s", file=sys.stderr)
        return positive


def main():
    try:
        env = signoff_environment(["HEADER", "NETLIST", "DIR", "VDDD"])
        runner = Runner(os.getcwd(), env["HEADER"], env["NETLIST"], env["DIR"],
                        float(env["VDDD"]))
    except (MeasureError, ValueError) as error:
        print(f"zero: {error}", file=sys.stderr)
        return 2
    try:
        threshold, widened = search(runner)
    except MeasureError as error:
        print(f"zero: {error}", file=sys.stderr)
        return 1
    print(f"code_lsb = {code_at_vcm(threshold):.7f}")
    print(f"step_lsb = {STEP:.7f}")
    print(f"offset_mv = {threshold * 1000:.6f}")
    print(f"probe_ff = {runner.probe:.6f}")
    print(f"widened = {widened}")
    print(f"runs = {runner.steps}")
    print(f"transient_op_runs = {runner.fallbacks}")
    print(f"zero: {runner.steps} runs in {runner.seconds:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
