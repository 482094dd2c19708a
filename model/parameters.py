"""Parameters of the charge-balance model, from the netlist's capacitors and short block runs."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from spicerun import MeasureError, run_deck  # noqa: E402

ARRAYS = ("xy_array", "zf_array")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)

# model plusargs that the capacitors give, in fF
CAPACITOR_NAMES = ([f"cx{i}" for i in range(4)] + [f"cy{i}" for i in range(4)]
                   + [f"cz{i}" for i in range(8)] + ["cf"])
# SN and ZFT parasitics, the SN-O1 and ZFT-O1 capacitance, in fF
PARASITIC_NAMES = ["cp_sn", "cp_zft", "c_sn_o1", "c_zft_o1"]
BLOCK_NAMES = ["a1_gain_db", "a1_offset_mv", "a1_input_ff", "a1_feedback_ff", "sres_fc",
               "a2_offset_mv", "a3_gain_db", "ch_ff", "cp1_ff", "cbal_ff"]
BLOCK_FIGURES = ["a1_gain_db", "a1_offset_mv", "sres_fc", "a2_offset_mv", "a3_gain_db", "ch_ff",
                 "cp1_ff", "cbal_ff"]
PLUSARG_NAMES = CAPACITOR_NAMES + PARASITIC_NAMES + ["a1_gain_db", "a1_offset_mv", "sres_fc",
                                                     "a2_offset_mv", "o1_swing_v", "a3_gain_db",
                                                     "ch_ff", "cp1_ff", "cbal_ff"]
HOLD_BLOCK = "a3_sh"
HOLD_PLATES = ("p1", "p2")
BALANCE_PLATES = ("island", "p2")

# A1 clips past the linear range that a1_ota holds it to (VCM +- 1.05 V at 3.0 V). Only
# inputs beyond full scale reach it, and there every trial keeps its sign.
O1_SWING_V = 1.05


def spice_number(text):
    """A SPICE number with its scale suffix (1.5f, 3meg, 2.2e-15)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# NETLIST

def read_subcircuits(text, names):
    """Element lines of the named subcircuits, continuations joined, by subcircuit."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1] if words[1] in names else None
            if current:
                found[current] = []
        elif keyword == ".ends":
            current = None
        elif current:
            found[current].append(line)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("netlist holds no subcircuit " + ", ".join(missing))
    return found


def capacitors(lines):
    """(plus, minus, farads or None, (w, l) or None) of every capacitor among the lines.

    A plain C element carries its value; a cap_cmim carries its size, whose value the
    kit gives at the corner.
    """
    found = []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"capacitor without a value: {line}")
            found.append((words[1], words[2], spice_number(words[3]), None))
        elif name.startswith("x") and "cap_cmim" in [word.lower() for word in words]:
            settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in settings or "l" not in settings:
                raise MeasureError(f"cap_cmim without w and l: {line}")
            found.append((words[1], words[2], None,
                          (spice_number(settings["w"]), spice_number(settings["l"]))))
    return found


def mim_sizes(netlist_text):
    """Every cap_cmim size (w, l) in the arrays, sorted."""
    blocks = read_subcircuits(netlist_text, ARRAYS)
    return sorted({size for lines in blocks.values()
                   for _, _, _, size in capacitors(lines) if size})


def bottom_of(net):
    """(model name, bit) of a bottom-plate net, or None."""
    match = re.fullmatch(r"(xbot|ybot|zbot)([0-7])", net.lower())
    if match:
        kind = {"xbot": "cx", "ybot": "cy", "zbot": "cz"}[match.group(1)]
        return f"{kind}{match.group(2)}"
    return "cf" if net.lower() == "fbot" else None


TOP_SIDE = {"xy_array": {"sn"} | {f"xtop{i}" for i in range(4)} | {f"ytop{i}" for i in range(4)},
            "zf_array": {"sn", "zft"}}
EXPECTED_NETS = {"xy_array": {"sn"} | {f"{kind}{i}" for kind in ("xtop", "xbot", "ytop", "ybot")
                                       for i in range(4)},
                 "zf_array": {"zft", "fbot"} | {f"zbot{i}" for i in range(8)}}


def target_of(block, plus, minus):
    """The model capacitance that a capacitor between plus and minus adds to, or None.

    A capacitor between a bottom-plate net (xbot2, zbot0, fbot) and a net on the summing
    side (SN, the xy top nets, ZFT) is part of that bit, whatever the device, so fringe
    and wiring between the plates count. Top-side caps to nets that hold still during
    a conversion are the parasitics of SN and ZFT. A cap between two top-side nets is
    left out: the nets are joined, or one of them floats.
    """
    top_side = TOP_SIDE[block]
    a, b = plus.lower(), minus.lower()
    for near, far in ((a, b), (b, a)):
        if near not in top_side:
            continue
        bit = bottom_of(far)
        if bit:
            return bit
        if far == "o1":
            return "c_sn_o1" if near == "sn" else "c_zft_o1"
        if far in top_side or near.startswith(("xtop", "ytop")):
            return None
        return "cp_sn" if near == "sn" else "cp_zft"
    return None


def mapped_capacitors(netlist_text):
    """(block, target or None, farads or None, size or None) of every array capacitor;
    a bottom net with no capacitor fails."""
    blocks = read_subcircuits(netlist_text, ARRAYS)
    found = []
    for block, lines in blocks.items():
        nets = set()
        for plus, minus, farads, size in capacitors(lines):
            nets.update((plus.lower(), minus.lower()))
            found.append((block, target_of(block, plus, minus), farads, size))
        missing = sorted(EXPECTED_NETS[block] - nets)
        if missing:
            raise MeasureError(f"{block}: no capacitor on " + ", ".join(missing))
    return found


def map_capacitors(netlist_text, mim_farads):
    """The model's capacitances in fF, mapped to bits by net name (target_of)."""
    values = {name: 0.0 for name in CAPACITOR_NAMES + PARASITIC_NAMES}
    for _, target, farads, size in mapped_capacitors(netlist_text):
        if size:
            if size not in mim_farads:
                raise MeasureError(f"no value for the cap_cmim of size {size}")
            farads = mim_farads[size]
        if target:
            values[target] += farads * 1e15
    for name in CAPACITOR_NAMES:
        if values[name] <= 0.0:
            raise MeasureError(f"no capacitance mapped to {name}")
    return values


def plate_capacitor(netlist_text, plates):
    """(farads of plain C elements, cap_cmim sizes) between two nets of a3_sh."""
    lines = read_subcircuits(netlist_text, [HOLD_BLOCK])[HOLD_BLOCK]
    farads, sizes = 0.0, []
    for plus, minus, value, size in capacitors(lines):
        if {plus.lower(), minus.lower()} != set(plates):
            continue
        if size:
            sizes.append(size)
        else:
            farads += value
    if not sizes and farads <= 0.0:
        raise MeasureError(f"{HOLD_BLOCK}: no capacitor between {plates[0]} and {plates[1]}")
    return farads, sizes


def mim_units(netlist_text):
    """The cap_cmim sizes (w, l) that make up each bit of the model, one entry a device."""
    units = {name: [] for name in CAPACITOR_NAMES}
    for _, target, _, size in mapped_capacitors(netlist_text):
        if size and target in units:
            units[target].append(size)
    empty = [name for name, sizes in units.items() if not sizes]
    if empty:
        raise MeasureError("no cap_cmim in " + ", ".join(empty))
    return units


def wire_loads(core_text, net):
    """Sum in fF of the C elements from net to VSS in the top-level netlist."""
    total = 0.0
    for line in core_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and \
                net in (words[1].lower(), words[2].lower()) and "vss" in \
                (words[1].lower(), words[2].lower()):
            total += spice_number(words[3]) * 1e15
    return total


# BLOCK RUNS

A1_DECK = """A1 open-loop gain, offset, input and feedback capacitance at the reset operating point
.include {header}
.include {netlist}

vdd vdda 0 {{vdd}}
vcm_source vcm_s 0 1.5
rcm vcm_s vcm 100
ccm vcm 0 1n
ibias_source 0 ibias 10u
rbias 0 ibias 10meg
xbias ibias ib_a1 ib_a2 ib_a3 vdda 0 bias
vsink_a2 vdda ib_a2 0
vsink_a3 vdda ib_a3 0

* Sres open, with a 1e12 H choke from O1 to SN for the reset operating point
vres res 0 0
vres_b res_b 0 {{vdd}}
xa1 sn sn o1 vcm res res_b ib_a1 vdda 0 a1_ota
lhold o1 sn 1e12
co1 o1 0 1p

* AC drives of SN and O1 through 1 F; the O1 drive joins only in the second run
vsn drive_sn 0 dc 0 ac 1
csn drive_sn sn 1
vo1 drive_o1 0 dc 0 ac 0
co1_drive drive_o1 o1 1e-30

* one MIM of each size in the arrays, for the kit's value at this corner
{mims}

.control
set num_threads=1
op
let offset_mv = (v(o1) - v(vcm)) * 1e3
{mim_prints}
ac lin 1 10 10
let gain_db = db(v(o1) / v(sn))
ac lin 1 1meg 1meg
let i_sn = -i(vsn)
alter vsn ac = 0
alter vo1 ac = 1
alter co1_drive = 1
ac lin 1 1meg 1meg
let w = 2 * pi * 1e6
let feedback_ff = imag(i(vsn)) / w * 1e15
* First 1 MHz run: the current into SN is j w ((Cin + Cfb) v(sn) - Cfb v(o1)).
let input_ff = real((ac2.i_sn / (0 + j(1)) / w * 1e15 + feedback_ff * ac2.v(o1)) / ac2.v(sn)) - feedback_ff
let a1_offset_mv = op1.offset_mv
let a1_gain_db = ac1.gain_db
print a1_offset_mv
print a1_gain_db
print input_ff
print feedback_ff
.endc
.end
"""

SRES_DECK = """Sres charge left on SN by A1's reset, x = y = 1, VIN = VCM
.include {header}
.include {netlist}

.subckt bench_switch a b on on_b vdda vss size=1
xn a on b vss sg13_hv_nmos w={{1.2u*size}} l=0.45u ng={{size}}
xp a on_b b vdda sg13_hv_pmos w={{1.2u*size}} l=0.4u ng={{size}}
.ends

* SUPPLIES AND REFERENCES
vdd vdda 0 pwl(0 0 200n {{vdd}})
vcm_source vcm_s 0 pwl(0 0 200n 1.5)
rcm vcm_s vcm 100
ccm vcm 0 1n
vin_source vin_s 0 pwl(0 0 200n 1.5)
rin vin_s vin 1k
ibias_source 0 ibias pwl(0 0 200n 10u)
rbias 0 ibias 10meg
xbias ibias ib_a1 ib_a2 ib_a3 vdda 0 bias
vsink_a2 vdda ib_a2 0
vsink_a3 vdda ib_a3 0

* SWITCH DRIVES
* Sres opens at 1 us over 2 ns, the bottom plates change over 5 ns later (late flavour)
* and close 15 ns after that. A closed-high drive follows the supply ramp.
vramp ramp 0 pwl(0 0 200n {{vdd}})
vres res ramp pwl(0 0 1u 0 1.002u {{-vdd}})
vres_b res_b 0 pwl(0 0 1u 0 1.002u {{vdd}})
vphase1 phase1 ramp pwl(0 0 1.005u 0 1.007u {{-vdd}})
vphase1_b phase1_b 0 pwl(0 0 1.005u 0 1.007u {{vdd}})
vphase2 phase2 0 pwl(0 0 1.02u 0 1.022u {{vdd}})
vphase2_b phase2_b ramp pwl(0 0 1.02u 0 1.022u {{-vdd}})

* A1 WITH ONE CX AND ONE CY UNIT
xa1 sn sn o1 vcm res res_b ib_a1 vdda 0 a1_ota
xca o1 vcm cap_cmim w=25.8u l=25.8u
co1 o1 0 0.2p
csn sn 0 0.1p
xtop_x sn top_x vdda 0 vdda 0 bench_switch
xtop_y sn top_y vdda 0 vdda 0 bench_switch
xcx top_x bottom_x cap_cmim w=21.6u l=21.6u
xcy top_y bottom_y cap_cmim w=21.6u l=21.6u
xcx_in bottom_x vin phase1 phase1_b vdda 0 bench_switch
xcx_cm bottom_x vcm phase2 phase2_b vdda 0 bench_switch
xcy_cm bottom_y vcm phase1 phase1_b vdda 0 bench_switch
xcy_out bottom_y o1 phase2 phase2_b vdda 0 bench_switch

.control
set num_threads=1
save v(o1) v(vcm)
tran 0.2n 1.45u 0 {step}
meas tran held find v(o1) at=1.44u
meas tran cm find v(vcm) at=1.44u
* With VIN = VCM the ideal held O1 is VCM, so q = -Cy (O1 - VCM).
let cy = @c.xcy.c1[capacitance]
let sres_fc = -cy * (held - cm) * 1e15
print sres_fc
.endc
.end
"""

A3_DECK = """A3 open-loop gain in its store, and the stray of Ch's top plate P1
.include {header}
.include {netlist}

.param sp1 = 1
vdd vdda 0 {{vdd}}
vcm vcm 0 dc 1.5 ac 1
vo1 o1 0 dc 2.0 ac 1
ibias_source 0 ibias 10u
rbias 0 ibias 10meg
xbias ibias ib_a1 ib_a2 ib_a3 vdda 0 bias
vsink_a1 vdda ib_a1 0
vsink_a2 vdda ib_a2 0
vaout_return aout_return 0 1.5
raout aout aout_return 100k
caout aout 0 10p

* DA phase 2: A3 a follower storing its offset, Ch on O1 and VCM
vstore store 0 {{vdd}}
vstore_b store_b 0 0
vsp2 sp2 0 {{vdd}}
vsp2_b sp2_b 0 0
vsp1 sp1 0 {{sp1 * vdd}}
vsp1_b sp1_b 0 {{(1 - sp1) * vdd}}
vhpos hpos 0 0
vhpos_b hpos_b 0 {{vdd}}
vhneg hneg 0 0
vhneg_b hneg_b 0 {{vdd}}
xa3 o1 vcm aout store store_b sp2 sp2_b sp1 sp1_b hpos hpos_b hneg hneg_b ib_a3 vdda 0 a3_sh

* With VCM and O1 moving together Ch carries no current, so O1 charges only P1's stray
* and the O1 side of P1's gate; the second run, with that gate open, takes the latter.
* The follower's own gain is aout / (vcm - aout), from the pins alone. With P1's gate
* open, P1 is reached only by capacitors, and 1e11 ohm on every node gives the
* operating point; at 10 kHz it is 40 times P1's stray reactance and real.
.option rshunt = 1e11

.control
set num_threads=1
ac lin 1 10 10
let a3_gain_db = db(v(aout) / (v(vcm) - v(aout)))
ac lin 1 10k 10k
let with_gate = -imag(i(vo1)) / (2 * pi * 1e4)
alterparam sp1 = 0
reset
ac lin 1 10k 10k
let without_gate = -imag(i(vo1)) / (2 * pi * 1e4)
let cp1_ff = (ac2.with_gate - without_gate) * 1e15
let a3_gain_db = ac1.a3_gain_db
print a3_gain_db
print cp1_ff
.endc
.end
"""

A2_DECK = """A2 sign threshold after the hold, bisected on Vx - Vy
.include {header}
.include {netlist}

.param vsign = 0
.csparam half = 3.9e-3
.csparam threshold = {{vddd / 2}}

vdd vdda 0 pwl(0 0 100n {{vdd}})
vcm_source vcm_s 0 pwl(0 0 100n 1.5)
rcm vcm_s vcm 100
ccm vcm 0 1n
ibias_source 0 ibias pwl(0 0 100n 10u)
rbias 0 ibias 10meg
xbias ibias ib_a1 ib_a2 ib_a3 vdda 0 bias
vsink_a1 vdda ib_a1 0
vsink_a3 vdda ib_a3 0

* A1 OUTPUT STAND-IN
* Vx = VCM + vsign until the hold opens at 1.2 us, then Vy = VCM.
vo1_source o1_s 0 pwl(0 0 100n {{1.5 + vsign}} 1.215u {{1.5 + vsign}} 1.235u 1.5)
ro1 o1_s o1 2k
co1 o1 0 3p

* SWITCH DRIVES
* Early shape: the hold opens at 1.2 us, the clamp closes at 1.212 us, and the clamp
* releases with Sc opening at 1.7 us, as in ZERO. Each edge takes 2 ns.
vhold hold 0 pwl(0 0 100n {{vdd}} 1.2u {{vdd}} 1.202u 0)
vhold_b hold_b 0 pwl(0 0 100n 0 1.2u 0 1.202u {{vdd}})
vcc cc 0 pwl(0 0 100n {{vdd}} 1.7u {{vdd}} 1.702u 0)
vcc_b cc_b 0 pwl(0 0 100n 0 1.7u 0 1.702u {{vdd}})
vclamp clamp 0 pwl(0 0 1.212u 0 1.214u {{vdd}} 1.7u {{vdd}} 1.702u 0)
vclamp_b clamp_b 0 pwl(0 0 100n {{vdd}} 1.212u {{vdd}} 1.214u 0 1.7u 0 1.702u {{vdd}})

xa2 o1 vcm out hold hold_b cc cc_b clamp clamp_b ib_a2 vdda 0 a2_cmp
vlogic vlogic 0 pwl(0 0 100n {{vddd}})
xdown out decision vlogic vdda 0 ls_down

.control
set num_threads=1
let bound = 0 - half
set below = "$&bound"
set above = "$&half"
repeat {halvings}
  let trial = ($below + $above) / 2
  set middle = "$&trial"
  alterparam vsign = $middle
  reset
  save decision
  tran 0.5n 2.2u 0 {step}
  meas tran v_decision find v(decision) at=2.2u
  if v_decision > threshold
    set above = $middle
  else
    set below = $middle
  end
end
let a2_offset_mv = ($below + $above) / 2 * 1e3
print a2_offset_mv
.endc
.end
"""


# Largest time steps of the transient decks. Against 0.2 ns they moved the Sres charge by
# under 0.001 fC (2 ns) and the A2 threshold by nothing at its 0.03 mV resolution (5 ns).
SRES_STEP = "2n"
A2_STEP = "5n"


def mim_lines(sizes):
    """Deck lines that place one MIM of each size, and the prints of their values."""
    places, prints = [], []
    for index, (width, length) in enumerate(sizes):
        places.append(f"xmim{index} 0 0 cap_cmim w={width:.6g} l={length:.6g}")
        prints.append(f"let mim{index}_ff = @c.xmim{index}.c1[capacitance] * 1e15\n"
                      f"print mim{index}_ff")
    return "\n".join(places), "\n".join(prints)


def checked_run(folder, text, names):
    """run_deck, and also fail on any error that ngspice printed and carried on past,
    such as a measure that kept its old value."""
    values = run_deck(folder, text, names, timeout=300)
    for line in (Path(folder) / "run.log").read_text().splitlines():
        if line.startswith("Error") or "measure" in line.lower() and "fail" in line.lower():
            raise MeasureError(f"ngspice reported '{line.strip()}', see {folder}/run.log")
    return values


def block_runs(header, netlist, folder, halvings=8):
    """Run the three block decks in folder and return their figures with the MIM values."""
    folder = Path(folder)
    netlist_text = Path(netlist).read_text()
    hold_farads, hold_sizes = plate_capacitor(netlist_text, HOLD_PLATES)
    balance_farads, balance_sizes = plate_capacitor(netlist_text, BALANCE_PLATES)
    sizes = sorted(set(mim_sizes(netlist_text)) | set(hold_sizes) | set(balance_sizes))
    places, prints = mim_lines(sizes)
    mim_names = [f"mim{index}_ff" for index in range(len(sizes))]
    a1 = checked_run(folder / "a1", A1_DECK.format(header=header, netlist=netlist, mims=places,
                                                   mim_prints=prints),
                     ["a1_offset_mv", "a1_gain_db", "input_ff", "feedback_ff"] + mim_names)
    sres = checked_run(folder / "sres", SRES_DECK.format(header=header, netlist=netlist,
                                                         step=SRES_STEP), ["sres_fc"])
    a2 = checked_run(folder / "a2", A2_DECK.format(header=header, netlist=netlist,
                                                   halvings=halvings, step=A2_STEP),
                     ["a2_offset_mv"])
    a3 = checked_run(folder / "a3", A3_DECK.format(header=header, netlist=netlist),
                     ["a3_gain_db", "cp1_ff"])
    mim_farads = {size: a1[name] * 1e-15 for size, name in zip(sizes, mim_names)}
    ch_ff = (hold_farads + sum(mim_farads[size] for size in hold_sizes)) * 1e15
    cbal_ff = (balance_farads + sum(mim_farads[size] for size in balance_sizes)) * 1e15
    return {"a1_gain_db": a1["a1_gain_db"], "a1_offset_mv": a1["a1_offset_mv"],
            "a1_input_ff": a1["input_ff"], "a1_feedback_ff": a1["feedback_ff"],
            "sres_fc": sres["sres_fc"], "a2_offset_mv": a2["a2_offset_mv"],
            "a3_gain_db": a3["a3_gain_db"], "ch_ff": ch_ff, "cp1_ff": a3["cp1_ff"],
            "cbal_ff": cbal_ff}, mim_farads


def model_parameters(header, netlist, core, folder, halvings=8):
    """Every plusarg of the model, from the block runs and the netlist's capacitors."""
    blocks, mim_farads = block_runs(header, netlist, folder, halvings)
    values = map_capacitors(Path(netlist).read_text(), mim_farads)
    return combine(values, blocks, wire_loads(Path(core).read_text(), "sn"))


def combine(capacitances, blocks, sn_wire_ff):
    """The model's plusargs from the mapped capacitances and the block figures."""
    for name in BLOCK_NAMES:
        if name not in blocks:
            raise MeasureError(f"block figure {name} is missing")
    values = dict(capacitances)
    values["cp_sn"] += blocks["a1_input_ff"] + sn_wire_ff
    values["c_sn_o1"] += blocks["a1_feedback_ff"]
    for name in ("a1_gain_db", "a1_offset_mv", "sres_fc", "a2_offset_mv", "a3_gain_db", "ch_ff",
                 "cp1_ff", "cbal_ff"):
        values[name] = blocks[name]
    values["o1_swing_v"] = O1_SWING_V
    return {name: values[name] for name in PLUSARG_NAMES}


def plusargs(values):
    """Command-line plusargs of the model, one per parameter, in a fixed order."""
    missing = [name for name in PLUSARG_NAMES if name not in values]
    if missing:
        raise MeasureError("model parameters missing: " + ", ".join(missing))
    return [f"+{name}={values[name]:.9g}" for name in PLUSARG_NAMES]
