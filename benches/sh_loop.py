#!/usr/bin/env python3
"""A3's loop gain in the store and in both hold connections, on the netlist that is simulated."""

import re
import sys
from pathlib import Path

from spicerun import MeasureError, run_deck, signoff_environment

# The loop is opened inside a copy of a3_sh taken from the netlist under test, schematic or
# extracted: every device terminal on AOUT whose gate is a store or hold line moves to a new
# port FEEDBACK. Those are the INN store gate, the P1 follower gate and the P2 inverter gate,
# so a probe between AOUT and FEEDBACK carries every path from A3's output back to its pair.
TAP_GATES = {"STORE", "STORE_B", "HPOS", "HPOS_B", "HNEG", "HNEG_B"}
OUTPUT = "AOUT"
FEEDBACK = "FEEDBACK"

DECK = """albite-ratio A3 loop gain in the store and both hold connections
.include {header}
.include {netlist}

{open_cell}

* The pair's inputs and Ch float behind open or just-conducting gates, and at -40 C the
* operating point failed every stepping method without a path to ground. 1e12 ohm on
* every node settles it, far above every impedance at the crossover.
.option rshunt = 1e12

* Both copies run on steady supplies with the same gate drive, selected per configuration:
* the store with Ch sampling, and each hold connection. In a hold the store pair floats,
* so its gates are held just conducting (the NMOS at the gate voltage of a 1 nA replica,
* the PMOS off). That defines the operating point with AOUT at VCM, and above a few kHz
* the gates are open next to the pair's 1 pF.
VLOOP vdda_loop 0 {{vdd}}
VREST loop_rest 0 1.5
IWEAK vdda_loop weak 1n
XWEAK weak weak loop_rest 0 sg13_hv_nmos w=1u l=0.45u ng=1
VSELECT_STORE select_store 0 1
VSELECT_POSITIVE select_positive 0 0
VSELECT_NEGATIVE select_negative 0 0
BSTORE loop_store 0 v = v(weak) + v(select_store)*({{vdd}} - v(weak))
ESTORE_B loop_store_b vdda_loop select_store 0 {{-vdd}}
ESAMPLE loop_sample 0 select_store 0 {{vdd}}
ESAMPLE_B loop_sample_b vdda_loop select_store 0 {{-vdd}}
EPOSITIVE loop_positive 0 select_positive 0 {{vdd}}
EPOSITIVE_B loop_positive_b vdda_loop select_positive 0 {{-vdd}}
ENEGATIVE loop_negative 0 select_negative 0 {{vdd}}
ENEGATIVE_B loop_negative_b vdda_loop select_negative 0 {{-vdd}}

.subckt loop_env VCM O1 AOUT IB VDDA
VCMSRC vcm_source 0 1.5
RCM vcm_source VCM 100
CCM VCM 0 1n
VO1 o1_source 0 1.5
RO1 o1_source O1 2k
CO1 O1 0 3p
IREF VDDA nref 10u
XNREF nref nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
XNSINK IB nref 0 0 sg13_hv_nmos w=2u l=2u ng=1
VLOAD load_return 0 1.5
RLOAD AOUT load_return 100k
CLOAD AOUT 0 10p
.ends

XENV_OPEN vcm_open o1_open aout_open ib_open vdda_loop loop_env
XOPEN {open_ports}
VPROBE feedback_open aout_open dc 0 ac 0
IPROBE 0 aout_open dc 0 ac 0

XENV_CELL vcm_cell o1_cell aout_cell ib_cell vdda_loop loop_env
XCELL {cell_ports}
ICELL 0 aout_cell dc 0 ac 0

.control
set num_threads=1

* Middlebrook's double injection at the probe, first a voltage in series and then a
* current into AOUT, gives T = (Tv Ti - 1)/(Tv + Ti + 2) with no correction. The second
* run injects the same current into the cell's AOUT, where the closed loop must answer
* exactly as the open copy's does.
let pm_deg = 180
let ugf_mhz = 1000
let copy_error = 0
foreach loop store positive negative
  alter vselect_store dc=0
  alter vselect_positive dc=0
  alter vselect_negative dc=0
  alter vselect_$loop dc=1

  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  alter @icell[acmag]=0
  ac dec 40 100 1g
  let voltage_ratio = -v(aout_open)/v(feedback_open)
  set voltage_plot = $curplot

  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  alter @icell[acmag]=1
  ac dec 40 100 1g
  let current_ratio = -(1 + i(vprobe))/i(vprobe)
  let tv = {{$voltage_plot}}.voltage_ratio
  let loop_gain = (tv*current_ratio - 1)/(tv + current_ratio + 2)
  let copy_error = max(copy_error, vecmax(abs(v(aout_open)/v(aout_cell) - 1)))

  let magnitude_db = db(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  meas ac crossing when magnitude_db=0 fall=1
  meas ac phase_at find phase at=crossing
  let margin = 180 + phase_at
  echo "$loop: phase margin $&margin deg at $&crossing Hz"
  let pm_deg = min(pm_deg, margin)
  let ugf_mhz = min(ugf_mhz, crossing/1e6)
end
print pm_deg ugf_mhz copy_error
.endc
.end
"""

# The cell's ports in order, and the nets of both instances
CELL_NETS = {
    "O1": "o1_{copy}", "VCM": "vcm_{copy}", "AOUT": "aout_{copy}", "FEEDBACK": "feedback_open",
    "STORE": "loop_store", "STORE_B": "loop_store_b", "SP2": "loop_sample",
    "SP2_B": "loop_sample_b", "SP1": "loop_sample", "SP1_B": "loop_sample_b",
    "HPOS": "loop_positive", "HPOS_B": "loop_positive_b", "HNEG": "loop_negative",
    "HNEG_B": "loop_negative_b", "IB": "ib_{copy}", "VDDA": "vdda_loop", "VSS": "0",
}

# A copy agrees with the cell to about 1e-5, so a larger difference means a broken copy,
# and a broken copy gives no margin.
COPY_LIMIT = 1e-4


def logical_lines(text):
    """SPICE lines with their + continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def find_subckt(text, name):
    """The port list and body lines of one subcircuit."""
    ports, body = None, []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                ports = [word for word in words[2:] if "=" not in word]
        elif keyword == ".ends":
            return ports, body
        else:
            body.append(line)
    if ports is None:
        raise MeasureError(f"no subcircuit {name} in the netlist")
    raise MeasureError(f"subcircuit {name} has no .ends")


def open_copy(text, name="a3_sh", copy="a3_sh_open"):
    """The subcircuit with its feedback taps moved from AOUT to FEEDBACK, and their count."""
    ports, body = find_subckt(text, name)
    missing = sorted(({OUTPUT} | TAP_GATES) - set(ports))
    if missing:
        raise MeasureError(f"{name} lacks the ports {', '.join(missing)}")
    moved = 0
    lines = []
    for line in body:
        words = line.split()
        is_mos = (words[0][0].lower() in "xm" and len(words) > 5
                  and re.search(r"[np]mos", words[5], re.IGNORECASE))
        if is_mos and words[2] in TAP_GATES:
            for index in (1, 3):
                if words[index] == OUTPUT:
                    words[index] = FEEDBACK
                    moved += 1
        lines.append(" ".join(words))
    if moved == 0:
        raise MeasureError(f"no device of {name} joins AOUT through a store or hold gate")
    index = ports.index(OUTPUT) + 1
    open_ports = ports[:index] + [FEEDBACK] + ports[index:]
    text = "\n".join([f".subckt {copy} {' '.join(open_ports)}"] + lines + [".ends"])
    return text, open_ports, moved


def instance(name, ports, copy, cell):
    nets = [CELL_NETS[port].format(copy=copy) for port in ports]
    return f"{name} {' '.join(nets)} {cell}"


def main():
    try:
        env = signoff_environment(["HEADER", "NETLIST", "DIR"])
        netlist = Path(env["NETLIST"])
        open_cell, open_ports, moved = open_copy(netlist.read_text())
        ports, _ = find_subckt(netlist.read_text(), "a3_sh")
        deck = DECK.format(header=env["HEADER"], netlist=netlist, open_cell=open_cell,
                           open_ports=instance("", open_ports, "open", "a3_sh_open").strip(),
                           cell_ports=instance("", ports, "cell", "a3_sh").strip())
        values = run_deck(Path(env["DIR"]) / "loop", deck, ["pm_deg", "ugf_mhz", "copy_error"])
    except (MeasureError, OSError) as error:
        print(f"sh_loop: {error}", file=sys.stderr)
        return 1
    if values["copy_error"] > COPY_LIMIT:
        print(f"sh_loop: the open copy differs from a3_sh, closed-loop AOUT apart by "
              f"{values['copy_error']:.3g}", file=sys.stderr)
        values["pm_deg"] = 0.0
    print(f"feedback_taps = {moved}")
    print(f"pm_deg = {values['pm_deg']:.3f}")
    print(f"ugf_mhz = {values['ugf_mhz']:.4f}")
    print(f"copy_error = {values['copy_error']:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
