#!/usr/bin/env python3
"""Error budget of albite-ratio from the expanded charge-balance equation.

The equation is the one of Watanabe and Temes, "A Switched-Capacitor Multiplier/Divider
with Digital and Analog Outputs", section III, equation (12), rewritten for this design:
the analog input takes the place of the scaled reference (section II-B), A1 forms Vx in
SAMPLE with only the selected Cx and Cy bits on SN, and Vy in the charge balance with
Cz against CF.

    Vx - VCM = (s Cx' (VIN - VCM) - q) / (Cy' (1 + (Cx' + Cy' + Cp) / (A Cy')))
    Vy - VCM = (VREF (Cz'(c) - Ch') - q) / (CF' (1 + (Cz' + CF' + Czp) / (A CF')))

A2 decides Vx > Vy + e2, where e2 is its hold residue. Each term below is the shift of
the code threshold in LSB that one departure from the ideal causes.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

BOLTZMANN = 1.380649e-23
LSB_BOUND = 0.5

# x sign and magnitude, y, VIN - VCM in volts
VECTORS = {
    "1": (+1, 1, 1, 0.494140625),
    "2": (+1, 15, 1, 0.065755208),
    "3": (-1, 15, 1, 0.065494792),
    "4": (+1, 1, 15, -1.376953125),
    "5": (+1, 7, 3, -0.417689732),
    "6": (+1, 9, 12, 0.0078125),
    "7": (-1, 3, 5, 0.016276042),
    "8": (+1, 2, 1, 1.2),
    "15/1 full scale": (+1, 15, 1, 127 / 128 / 15),
}

REQUIRED = {
    "capacitors": ["cu_xy_ff", "cu_z_ff", "cf_units", "half_units", "ca_pf", "mim_ff_per_um2",
                   "mim_mismatch", "sn_parasitic_units", "zft_parasitic_pf"],
    "a1": ["gain_db", "gbw_mhz", "offset_mv_3sigma", "noise_nv_rthz", "reset_charge_fc"],
    "a2": ["hold_residue_mv", "hold_residue_mv_3sigma"],
    "timing": ["clock_mhz", "switch_delay_ns", "temperature_c"],
    "allowances": ["parasitic_coupling_lsb"],
    "reference": ["vref_v"],
}


class ParameterError(ValueError):
    pass


def load_parameters(path):
    """Read the budget's inputs; a missing or non-numeric value is an error."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    flat = {}
    for table, keys in REQUIRED.items():
        if table not in data:
            raise ParameterError(f"{path}: table [{table}] is missing")
        for key in keys:
            if key not in data[table]:
                raise ParameterError(f"{path}: [{table}] {key} is missing")
            value = data[table][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{path}: [{table}] {key} = {value!r} is not a number")
            flat[key] = float(value)
    return flat


@dataclass
class Terms:
    gain: float
    mismatch_xy_3s: float
    mismatch_z_3s: float
    injection: float
    offsets: float
    offsets_3s: float
    parasitics: float
    settling: float

    @property
    def systematic(self):
        return abs(self.gain) + abs(self.injection) + abs(self.offsets) + abs(self.parasitics) \
            + abs(self.settling)

    @property
    def random_3s(self):
        return math.sqrt(self.mismatch_xy_3s ** 2 + self.mismatch_z_3s ** 2 + self.offsets_3s ** 2)

    @property
    def total(self):
        return self.systematic + self.random_3s


def ideal_code(sign, x, y, vdiff, vref):
    return sign * 128.0 * x * vdiff / (y * vref)


def terms(p, sign, x, y, vdiff):
    """Threshold shifts in LSB for one vector (positive means the code reads high)."""
    vref = p["vref_v"]
    lsb = vref / 128.0
    gain = 10 ** (p["gain_db"] / 20.0)
    cu = p["cu_xy_ff"] * 1e-15
    cz_unit = p["cu_z_ff"] * 1e-15
    cx = x * cu
    cy = y * cu
    cp = p["sn_parasitic_units"] * cu
    cf = p["cf_units"] * cz_unit
    cz_all = (127 + p["half_units"]) * cz_unit
    czp = p["zft_parasitic_pf"] * 1e-12

    code = min(abs(ideal_code(sign, x, y, vdiff, vref)), 127.0)

    # A1 finite gain: Vx and Vy carry 1/(A beta) each, with their own beta
    error_x = (cx + cy + cp) / (gain * cy)
    error_y = (cz_all + cf + czp) / (gain * cf)
    gain_term = code * (error_y - error_x)

    # capacitor mismatch: every unit is an independent draw
    unit_xy_sigma = p["mim_mismatch"] / math.sqrt(p["cu_xy_ff"] / p["mim_ff_per_um2"])
    unit_z_sigma = p["mim_mismatch"] / math.sqrt(p["cu_z_ff"] / p["mim_ff_per_um2"])
    ratio_xy_sigma = unit_xy_sigma * math.sqrt(1.0 / x + 1.0 / y)
    ratio_z_sigma = unit_z_sigma * math.sqrt(1.0 / max(code, 1.0) + 1.0 / p["cf_units"])
    mismatch_xy = 3.0 * code * ratio_xy_sigma
    mismatch_z = 3.0 * code * ratio_z_sigma

    # Sres charge: q/Cy on Vx against q/CF on Vy, both lowering O1 for q > 0
    q = p["reset_charge_fc"] * 1e-15
    injection = (-q / cy + q / cf) / lsb

    # offsets: A1's is cancelled up to its gain, A2's hold residue stays
    offset_a1 = p["offset_mv_3sigma"] * 1e-3 * (error_x - error_y)
    offsets = p["hold_residue_mv"] * 1e-3 / lsb
    offsets_3s = math.hypot(offset_a1, p["hold_residue_mv_3sigma"] * 1e-3) / lsb

    # settling at the hold: SAMPLE transfer at this vector's beta, full step
    beta = cy / (cx + cy + cp)
    tau = 1.0 / (2 * math.pi * beta * p["gbw_mhz"] * 1e6)
    available = 0.5 / (p["clock_mhz"] * 1e6) - p["switch_delay_ns"] * 1e-9
    settling = code * math.exp(-available / tau)

    return Terms(gain_term, mismatch_xy, mismatch_z, injection, offsets, offsets_3s,
                 p["parasitic_coupling_lsb"], settling)


def noise_estimate_lsb(p, x, y):
    """kT/C of the SN reset and A1's white noise over the SAMPLE loop, in LSB rms (estimate)."""
    kelvin = p["temperature_c"] + 273.15
    kt = BOLTZMANN * kelvin
    lsb = p["vref_v"] / 128.0
    cu = p["cu_xy_ff"] * 1e-15
    cx, cy = x * cu, y * cu
    c_sn = cx + cy + p["sn_parasitic_units"] * cu
    reset = math.sqrt(kt * c_sn) / cy
    cf = p["cf_units"] * p["cu_z_ff"] * 1e-15
    zero_reset = math.sqrt(kt * (cf + 127.5 * p["cu_z_ff"] * 1e-15)) / cf
    beta = cy / c_sn
    bandwidth = math.pi / 2 * beta * p["gbw_mhz"] * 1e6
    amplifier = p["noise_nv_rthz"] * 1e-9 * math.sqrt(bandwidth) / beta
    hold = math.sqrt(2 * kt / (p["ca_pf"] * 1e-12))
    return math.sqrt(reset ** 2 + zero_reset ** 2 + amplifier ** 2 + hold ** 2) / lsb


def worst(results):
    """The vector name whose total is largest."""
    return max(results, key=lambda name: results[name].total)


def smallest_unit(p, bound=LSB_BOUND, step_ff=25.0):
    """Smallest Cu_xy (fF) that keeps every vector's total within the bound."""
    trial = dict(p)
    unit = step_ff
    while unit <= 5000:
        trial["cu_xy_ff"] = unit
        if all(terms(trial, *v).total <= bound for v in VECTORS.values()):
            return unit
        unit += step_ff
    raise ParameterError("no unit capacitor up to 5 pF meets the budget")


def report(p):
    lines = []
    header = (f"{'vector':>16} {'code':>8} {'gain':>7} {'mm_xy':>7} {'mm_z':>7} {'inject':>7} "
              f"{'offset':>7} {'parasit':>7} {'settle':>7} {'total':>7}")
    lines.append(header)
    results = {}
    for name, vector in VECTORS.items():
        t = terms(p, *vector)
        results[name] = t
        code = max(-127.0, min(127.0, ideal_code(*vector, p["vref_v"])))
        lines.append(f"{name:>16} {code:8.2f} {t.gain:7.3f} {t.mismatch_xy_3s:7.3f} "
                     f"{t.mismatch_z_3s:7.3f} {t.injection:7.3f} {t.offsets:7.3f} "
                     f"{t.parasitics:7.3f} {t.settling:7.3f} {t.total:7.3f}")
    name = worst(results)
    lines.append("")
    lines.append(f"worst vector: {name}, total {results[name].total:.3f} LSB "
                 f"(bound {LSB_BOUND} LSB); systematic terms add, random ones at 3 sigma add in RSS")
    lines.append(f"noise estimate at x = 15, y = 1, {p['temperature_c']:g} C: "
                 f"{noise_estimate_lsb(p, 15, 1):.3f} LSB rms (kT/C and A1 white noise, an estimate)")
    lines.append("")
    lines.append("sizes:")
    lines.append(f"  Cu_xy = {p['cu_xy_ff']:g} fF (smallest that meets the bound: {smallest_unit(p):g} fF)")
    lines.append(f"  Cu_z = {p['cu_z_ff']:g} fF, CF = {p['cf_units'] * p['cu_z_ff'] / 1000:g} pF")
    lines.append(f"  Ca = Cb = {p['ca_pf']:g} pF")
    lines.append(f"  Sres net charge <= {p['reset_charge_fc']:g} fC")
    lines.append(f"  A1 gain >= {p['gain_db']:g} dB, GBW >= {p['gbw_mhz']:g} MHz into the SAMPLE load")
    return "\n".join(lines), results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", nargs="?",
                        default=str(Path(__file__).with_name("parameters.toml")))
    args = parser.parse_args(argv)
    try:
        p = load_parameters(args.parameters)
    except ParameterError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    text, results = report(p)
    print(text)
    return 0 if all(t.total <= LSB_BOUND for t in results.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
