#!/usr/bin/env python3
"""A1's loop gain in every configuration it takes, each with its real load."""

import sys
from pathlib import Path

from spicerun import MeasureError, run_deck, signoff_environment

# With every configuration in one deck the operating point failed at the slow and fast
# corners, while each one alone converges, so each runs as an ngspice process of its own.
# The loop is opened at the INN-SN join, by a voltage and then a current injection (Tian).

# name: switch state words of a1_config, and what the configuration is
CONFIGS = {
    "reset_x1_y1": ("res=1 zf=0 hold=1 cc=1 clamp=0 xt=1 yt=1 xi=1 yo=0 fo=0 zs=1",
                    "SAMPLE phase 1, x = y = 1"),
    "reset_x15_y1": ("res=1 zf=0 hold=1 cc=1 clamp=0 xt=15 yt=1 xi=15 yo=0 fo=0 zs=1",
                     "SAMPLE phase 1, x = 15, y = 1"),
    "reset_x1_y15": ("res=1 zf=0 hold=1 cc=1 clamp=0 xt=1 yt=15 xi=1 yo=0 fo=0 zs=1",
                     "SAMPLE phase 1, x = 1, y = 15"),
    "reset_x15_y15": ("res=1 zf=0 hold=1 cc=1 clamp=0 xt=15 yt=15 xi=15 yo=0 fo=0 zs=1",
                      "SAMPLE phase 1, x = y = 15"),
    "transfer_x15_y1": ("res=0 zf=0 hold=1 cc=1 clamp=0 xt=15 yt=1 xi=0 yo=1 fo=0 zs=1",
                        "SAMPLE phase 2, x = 15, y = 1"),
    "transfer_x1_y15": ("res=0 zf=0 hold=1 cc=1 clamp=0 xt=1 yt=15 xi=0 yo=15 fo=0 zs=1",
                        "SAMPLE phase 2, x = 1, y = 15"),
    "reset_zero": ("res=1 zf=1 hold=0 cc=1 clamp=1 xt=0 yt=0 xi=0 yo=0 fo=0 zs=1",
                   "ZERO phase 1, A2 holding and clamped"),
    "reset_polarity": ("res=1 zf=1 hold=0 cc=0 clamp=1 xt=0 yt=0 xi=0 yo=0 fo=0 zs=254",
                       "POLARITY, negative zero state"),
    "reset_idle": ("res=1 zf=1 hold=1 cc=1 clamp=0 xt=0 yt=0 xi=0 yo=0 fo=0 zs=1",
                   "IDLE and DONE, A2 a follower"),
    "balance": ("res=0 zf=1 hold=0 cc=0 clamp=1 xt=0 yt=0 xi=0 yo=0 fo=1 zs=128",
                "charge balance at the MSB trial"),
    "da_full": ("res=0 zf=1 hold=1 cc=1 clamp=0 xt=0 yt=0 xi=0 yo=0 fo=1 zs=255 store=1 sample=1",
                "DA half clock at |z| = 127, Ch sampling O1"),
}

DECK = """albite-ratio A1 loop gain, {comment}
.include {header}
.include {netlist}
.include {root}/benches/a1_config.inc

* Nodes that only capacitors and open switches reach (unselected top plates, ZFT in
* SAMPLE, A2's held inputs) leave the operating point to junction leakage, and at the
* fast corner it failed with 1e12 ohm. 1e11 ohm to ground on every node settles it. It
* also loads O1's very high output resistance, so the gain reads about 3 dB low (101.9
* against 104.8 dB at typical), and it is far above every impedance at the crossover.
.option rshunt = 1e11

.param vzac = 1 izac = 0
vdd vdda 0 {{vdd}}
xstage inn sn o1 vdda 0 a1_config {state}
vz inn sn dc 0 ac {{vzac}}
iz 0 sn dc 0 ac {{izac}}

.control
save v(inn) v(sn) v(o1) i(vz)
ac dec 40 10 10g
alterparam vzac = 0
alterparam izac = 1
reset
ac dec 40 10 10g

* Tv = -v(SN)/v(INN) and Ti = (1 - i)/i give T = (Tv Ti - 1)/(Tv + Ti + 2).
setplot ac1
let tv = -v(sn) / v(inn)
let open = db(v(o1) / v(inn))
setplot ac2
let ib = -i(vz)
let ti = (1 - ib) / ib
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf when tdb = 0
meas ac phase find tph when tdb = 0
let pm = 180 + phase
wrdata loop.txt tdb tph
let open_low = ac1.open
let gain = open_low[0]
print pm
print ugf
print gain
.endc
.end
"""


def worst(results, figure):
    """The configuration with the lowest value of a figure."""
    return min(results, key=lambda name: results[name][figure])


def main():
    try:
        env = signoff_environment(["HEADER", "NETLIST", "DIR"])
    except MeasureError as error:
        print(f"a1_loop: {error}", file=sys.stderr)
        return 2
    header, netlist, folder = env["HEADER"], env["NETLIST"], Path(env["DIR"])
    root = Path.cwd()
    results = {}
    try:
        for name, (state, comment) in CONFIGS.items():
            deck = DECK.format(comment=comment, header=header, netlist=netlist, root=root,
                               state=state)
            results[name] = run_deck(folder / name, deck, ["pm", "ugf", "gain"])
    except MeasureError as error:
        print(f"a1_loop: {error}", file=sys.stderr)
        return 1
    for name, values in results.items():
        print(f"pm_{name} = {values['pm']:.3f}")
        print(f"ugf_mhz_{name} = {values['ugf'] / 1e6:.3f}")
        print(f"gain_db_{name} = {values['gain']:.3f}")
    print(f"pm_deg = {results[worst(results, 'pm')]['pm']:.3f}")
    print(f"gain_db = {results[worst(results, 'gain')]['gain']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
