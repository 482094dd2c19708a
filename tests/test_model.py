import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import conversions  # noqa: E402
import model_agreement  # noqa: E402
import parameters  # noqa: E402
from spicerun import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NOMINAL = ROOT / "model" / "nominal.args"

MIM = {(parameters.spice_number("21.6u"), parameters.spice_number("21.6u")): 700e-15,
       (parameters.spice_number("4.08u"), parameters.spice_number("4.08u")): 25e-15,
       (parameters.spice_number("2.89u"), parameters.spice_number("2.89u")): 12.5e-15}


# NUMBERS AND NETLIST

def test_spice_numbers():
    assert parameters.spice_number("1.5f") == pytest.approx(1.5e-15)
    assert parameters.spice_number("3meg") == pytest.approx(3e6)
    assert parameters.spice_number("3M") == pytest.approx(3e-3)
    assert parameters.spice_number("2.2e-15") == pytest.approx(2.2e-15)
    assert parameters.spice_number("10a") == pytest.approx(1e-17)
    with pytest.raises(MeasureError):
        parameters.spice_number("abc")


def test_capacitors_map_to_bits_by_net_name():
    values = parameters.map_capacitors((CASES / "model_netlist.spice").read_text(), MIM)
    assert values["cx0"] == pytest.approx(703.0)        # MIM and its plate fringe
    assert values["cx1"] == pytest.approx(1400.0)       # two MIMs
    assert values["cx3"] == pytest.approx(701.0)        # SN to the bottom plate counts
    assert values["cy2"] == pytest.approx(702.5)        # value on a continuation line
    assert values["cz0"] == pytest.approx(12.8)
    assert values["cz7"] == pytest.approx(25.0)
    assert values["cf"] == pytest.approx(50.0)          # either plate order
    assert values["cp_sn"] == pytest.approx(10.9)       # SN to VSS in both arrays, SN to XT0
    assert values["cp_zft"] == pytest.approx(48.0)
    assert values["c_sn_o1"] == pytest.approx(0.5)
    assert values["c_zft_o1"] == pytest.approx(0.01)


def test_mim_sizes_are_read_from_both_arrays():
    sizes = parameters.mim_sizes((CASES / "model_netlist.spice").read_text())
    assert sizes == sorted(MIM)


def test_a_bottom_net_without_capacitor_fails():
    text = (CASES / "model_netlist_no_zbot5.spice").read_text()
    with pytest.raises(MeasureError, match="zbot5"):
        parameters.map_capacitors(text, MIM)


def test_a_missing_array_or_size_fails():
    text = (CASES / "model_netlist.spice").read_text()
    with pytest.raises(MeasureError, match="zf_array"):
        parameters.map_capacitors(text.split("* zf_array")[0], MIM)
    with pytest.raises(MeasureError, match="size"):
        parameters.map_capacitors(text, {key: MIM[key] for key in list(MIM)[:2]})


def test_wire_loads_of_the_core():
    text = (ROOT / "cells" / "albite_core.spice").read_text()
    assert parameters.wire_loads(text, "sn") == pytest.approx(60.0)


# PARAMETERS

def blocks():
    return {"a1_gain_db": 100.0, "a1_offset_mv": -0.3, "a1_input_ff": 135.0,
            "a1_feedback_ff": 0.02, "sres_fc": -0.29, "a2_offset_mv": 0.14,
            "a3_gain_db": 80.0, "ch_ff": 4012.0, "cp1_ff": 6.5, "cbal_ff": 12.5}


def test_plusargs_carry_every_parameter_once():
    capacitances = parameters.map_capacitors((CASES / "model_netlist.spice").read_text(), MIM)
    values = parameters.combine(capacitances, blocks(), 60.0)
    assert values["cp_sn"] == pytest.approx(10.9 + 135.0 + 60.0)
    assert values["c_sn_o1"] == pytest.approx(0.52)
    args = parameters.plusargs(values)
    assert len(args) == len(parameters.PLUSARG_NAMES)
    assert "+sres_fc=-0.29" in args and "+a2_offset_mv=0.14" in args
    assert "+ch_ff=4012" in args and "+cp1_ff=6.5" in args and "+cbal_ff=12.5" in args


def test_a_missing_block_figure_or_parameter_fails():
    partial = blocks()
    del partial["sres_fc"]
    with pytest.raises(MeasureError, match="sres_fc"):
        parameters.combine({"cp_sn": 0.0, "c_sn_o1": 0.0}, partial, 0.0)
    with pytest.raises(MeasureError, match="cf"):
        parameters.plusargs({"cx0": 700.0})


def test_nominal_args_name_every_parameter():
    names = [line.split("=")[0].lstrip("+") for line in NOMINAL.read_text().split()]
    assert sorted(names) == sorted(parameters.PLUSARG_NAMES)


# CONVERT LOG

def test_conversion_line_of_the_convert_log():
    text = (CASES / "model_convert_log.txt").read_text()
    assert model_agreement.conversion_of(text) == model_agreement.Conversion(
        2, 0, 15, 1, 0.0657552, 126, 126.25)


def test_a_missing_or_doubled_conversion_line_fails():
    text = (CASES / "model_convert_log.txt").read_text()
    with pytest.raises(MeasureError):
        model_agreement.conversion_of(text.replace("conversion:", "conversion"))
    line = [line for line in text.splitlines() if line.startswith("conversion")][0]
    with pytest.raises(MeasureError):
        model_agreement.conversion_of(text + line + "\n")


def test_header_is_the_deck_top_before_the_netlist():
    header = model_agreement.header_from_deck((CASES / "model_convert_deck.sp").read_text())
    assert header.splitlines()[-1] == ".param vector=2.0"
    assert ".lib" in header and "albite_core" not in header
    with pytest.raises(MeasureError):
        model_agreement.header_from_deck(".temp 27\n.include cells.spice\n")
    with pytest.raises(MeasureError):
        model_agreement.header_from_deck(".lib a b\n.temp 27\n")


ANALOG_LINE = "analog output: code -126, AOUT - VCM -0.986628 V, VREF 1 V, error 0.288384 LSB\n"


def test_analog_output_line_in_lsb():
    assert model_agreement.analog_output_of(ANALOG_LINE, -126) == pytest.approx(-126.2884, abs=1e-3)
    scaled = ANALOG_LINE.replace("VREF 1 V", "VREF 0.8 V").replace("0.288384", "31.860480")
    assert model_agreement.analog_output_of(scaled, -126) == pytest.approx(-157.8605, abs=1e-3)
    # a run that ended at DONE has no analog output
    assert model_agreement.analog_output_of("conversion: vector 1\n", 63) is None


def test_a_wrong_garbled_or_doubled_analog_output_line_fails():
    with pytest.raises(MeasureError, match="code"):
        model_agreement.analog_output_of(ANALOG_LINE, 126)
    with pytest.raises(MeasureError, match="not \\|AOUT"):
        model_agreement.analog_output_of(ANALOG_LINE.replace("0.288384", "0.5"), -126)
    with pytest.raises(MeasureError, match="garbled"):
        model_agreement.analog_output_of(ANALOG_LINE.replace("VREF 1 V", "VREF V"), -126)
    with pytest.raises(MeasureError, match="unparsed"):
        model_agreement.analog_output_of(ANALOG_LINE.replace("-0.986628", "-0.98x"), -126)
    with pytest.raises(MeasureError, match="2 analog"):
        model_agreement.analog_output_of(ANALOG_LINE * 2, -126)


HOLD_NETLIST = """.subckt a3_sh O1 VCM AOUT
xhold p1 p2 cap_cmim w=51.6u l=51.6u
xhold2 p2 p1 cap_cmim w=10u l=10u
cwire p1 p2 1.5f
cwire_p1 p1 VSS 2f
xbalance island p2 cap_cmim w=2.8u l=2.8u
cwire_island p2 island 0.7f
xmiller first miller cap_cmim w=25.8u l=25.8u
.ends
"""


def test_hold_capacitor_is_read_between_its_plates():
    farads, sizes = parameters.plate_capacitor(HOLD_NETLIST, parameters.HOLD_PLATES)
    assert farads == pytest.approx(1.5e-15)
    assert [value for size in sorted(sizes) for value in size] == pytest.approx(
        [10e-6, 10e-6, 51.6e-6, 51.6e-6])
    with pytest.raises(MeasureError, match="p1 and p2"):
        parameters.plate_capacitor(HOLD_NETLIST.replace("p2", "p3"), parameters.HOLD_PLATES)
    with pytest.raises(MeasureError, match="a3_sh"):
        parameters.plate_capacitor(HOLD_NETLIST.replace("a3_sh", "a2_cmp"), parameters.HOLD_PLATES)


def test_balance_capacitor_is_read_between_p2_and_the_island():
    farads, sizes = parameters.plate_capacitor(HOLD_NETLIST, parameters.BALANCE_PLATES)
    assert farads == pytest.approx(0.7e-15)
    assert sizes == [pytest.approx((2.8e-6, 2.8e-6))]
    with pytest.raises(MeasureError, match="island and p2"):
        parameters.plate_capacitor(HOLD_NETLIST.replace("island", "isle"), parameters.BALANCE_PLATES)


def test_vector_table_gives_the_deck_ideals():
    ideals = {1: 63.25, 2: 126.25, 3: -125.75, 4: -11.75, 5: -124.75, 6: 0.75, 7: -1.25, 8: 127}
    for vector, ideal in ideals.items():
        assert conversions.ideal_code(*conversions.VECTORS[vector]) == pytest.approx(ideal, abs=1e-4)


# MODEL OUTPUT

RUN_LOG = "z = 63\naout = 1.992188\nz = -1\naout = 1.492188\nvectors = 2\n"


def test_model_output_is_read_in_order():
    assert conversions.read_codes(RUN_LOG, 2) == [63, -1]
    assert conversions.read_results(RUN_LOG, 2) == [(63, 1.992188), (-1, 1.492188)]


def test_short_refused_or_unfinished_model_output_fails():
    with pytest.raises(conversions.ModelError):
        conversions.read_codes("z = 63\naout = 1.992188\n", 1)
    with pytest.raises(conversions.ModelError):
        conversions.read_codes("z = 63\naout = 1.992188\nvectors = 1\n", 2)
    with pytest.raises(conversions.ModelError):
        conversions.read_codes("z = error\naout = 1.5\nvectors = 1\n", 1)
    with pytest.raises(conversions.ModelError):
        conversions.read_codes("z = 130\naout = 2.5\nvectors = 1\n", 1)


@pytest.mark.parametrize("text", [
    "z = 63\nvectors = 1\n",                                     # no aout
    "z = 63\nz = -1\naout = 1.492188\nvectors = 2\n",           # first aout missing
    "aout = 1.5\nz = 63\naout = 1.992188\nvectors = 1\n",        # aout before its code
    "z = 63\naout = 1.992188\naout = 1.992188\nvectors = 1\n",   # doubled
    "z = 63\naout = none\nvectors = 1\n",                       # no hold closed
    "z = 63\naout = 1,99\nvectors = 1\n",
    "z = 63\naout = nan\nvectors = 1\n",
    "z = 63\naout =\nvectors = 1\n",
])
def test_missing_or_garbled_aout_fails(text):
    with pytest.raises(conversions.ModelError):
        conversions.read_results(text, 1 if text.count("z =") == 1 else 2)


def test_aout_error_in_lsb():
    assert conversions.aout_error_lsb(63, 1.5 + 63 / 128) == pytest.approx(0.0, abs=1e-9)
    assert conversions.aout_error_lsb(-126, 1.5 - 126.125 / 128) == pytest.approx(-0.125)


# LINEARITY AND GRID

LSB = 1.0 / 128


def ladder(widths):
    """A converter whose codes -127 to 127 have the given widths in LSB (1 where absent)."""
    edges, level = [], -126.5 * LSB
    for code in range(-126, 128):
        edges.append(level)
        level += widths.get(code, 1.0) * LSB

    def code_at(inputs):
        return [-127 + sum(1 for edge in edges if value >= edge) for value in inputs]
    return code_at


@pytest.mark.parametrize("wide, narrow, worst_code", [(0.3, -0.2, 10), (0.2, -0.4, 20)])
def test_dnl_picks_the_worst_code_either_way(wide, narrow, worst_code):
    code_at = ladder({10: 1.0 + wide, 20: 1.0 + narrow})
    edges = conversions.transitions(code_at, -1.02, 1.02, 1.0 / 1024, 10)
    mean = 1.0 + (wide + narrow) / 253
    expected = max(abs((1.0 + wide) / mean - 1.0), abs((1.0 + narrow) / mean - 1.0))
    value, code = conversions.dnl(edges)
    assert code == worst_code
    assert value == pytest.approx(expected, abs=1e-3)


def test_a_missing_code_reads_one_lsb():
    value, code = conversions.dnl(conversions.transitions(ladder({5: 0.0}), -1.02, 1.02,
                                                          1.0 / 1024, 10))
    assert code == 5
    assert value == pytest.approx(1.0, abs=2e-3)


def test_an_end_code_that_the_ramp_never_reaches_is_missing():
    edges = conversions.transitions(ladder({}), -1.02, 0.45, 1.0 / 1024, 10)
    assert edges[127] is None and edges[59] is None and edges[58] is not None
    assert conversions.dnl(edges) == (1.0, 59)
    edges = conversions.transitions(ladder({}), -1.02, 1.02, 1.0 / 1024, 10)
    assert conversions.dnl(edges)[0] == pytest.approx(0.0, abs=1e-3)


def test_grid_error_and_its_vector():
    vectors = [(0, 1, 1, 0.5), (1, 15, 1, 0.0625), (0, 2, 1, 1.2)]
    assert conversions.worst_error(vectors, [64, -120, 127]) == (0.0, (0, 1, 1, 0.5))
    assert conversions.worst_error(vectors, [64, -119, 125]) == (2.0, (0, 2, 1, 1.2))
    assert conversions.worst_error(vectors, [62, -119, 127]) == (2.0, (0, 1, 1, 0.5))
    with pytest.raises(conversions.ModelError):
        conversions.worst_error(vectors, [64])


def test_rounding_misses_leave_out_the_code_edges():
    vectors = [(0, 1, 1, 0.5), (0, 1, 1, 0.5 + 0.5 / 128), (0, 1, 1, 0.5 + 0.25 / 128)]
    assert conversions.rounding_misses(vectors, [64, 65, 64]) == 0
    assert conversions.rounding_misses(vectors, [64, 64, 64]) == 0
    assert conversions.rounding_misses(vectors, [63, 64, 65]) == 2


def test_grid_stays_within_the_input_range():
    vectors = conversions.grid()
    assert len(vectors) == 393722
    assert max(abs(vdiff) for *_, vdiff in vectors) <= 1.5
    assert {(sign, x, y) for sign, x, y, _ in vectors} == \
        {(s, x, y) for s in (0, 1) for x in range(1, 16) for y in range(1, 16)}


# THE MODEL IN ICARUS

@pytest.fixture(scope="module")
def icarus_model(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    build = tmp_path_factory.mktemp("model") / "run.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), str(ROOT / "model" / "albite_run.sv"),
                    str(ROOT / "model" / "albite_model.sv"), str(ROOT / "rtl" / "albite_ctrl.sv")],
                   check=True)
    return build


def nominal(**changes):
    values = dict(line.lstrip("+").split("=") for line in NOMINAL.read_text().split())
    values.update({name: str(value) for name, value in changes.items()})
    return [f"+{name}={value}" for name, value in values.items()]


def icarus(build, args, sign, x, y, vdiff):
    result = subprocess.run(["vvp", "-n", str(build), *args, f"+x_sign={sign}", f"+x={x}",
                             f"+y={y}", f"+vdiff={vdiff}"], capture_output=True, text=True)
    return result


def code_of(build, args, vector):
    result = icarus(build, args, *conversions.VECTORS[vector])
    return conversions.read_codes(result.stdout, 1)[0]


def result_of(build, args, vector):
    result = icarus(build, args, *conversions.VECTORS[vector])
    return conversions.read_results(result.stdout, 1)[0]


def test_nominal_model_rounds_every_vector(icarus_model):
    expected = {1: 63, 2: 126, 3: -126, 4: -12, 5: -125, 6: 1, 7: -1, 8: 127}
    for vector, code in expected.items():
        assert code_of(icarus_model, nominal(), vector) == code


def test_reset_charge_moves_vx_by_q_over_cy_and_vy_by_q_over_cf(icarus_model):
    # (0.494140625 - 0.1 pC / 0.7 pF + 0.1 pC / 3.2 pF) 128 = 48.96
    assert code_of(icarus_model, nominal(sres_fc=100), 1) == 49
    assert code_of(icarus_model, nominal(sres_fc=-100), 1) == 78


def test_hold_residue_moves_the_threshold(icarus_model):
    # 63.25 - 20 mV / 7.8125 mV = 60.69
    assert code_of(icarus_model, nominal(a2_offset_mv=20), 1) == 61
    assert code_of(icarus_model, nominal(a2_offset_mv=-20), 1) == 66


def test_finite_gain_follows_the_charge_balance_equation(icarus_model):
    # Vx carries 1 + (Cx + Cy + Cp)/(A Cy) and Vy 1 + (Cz + CF + Cp + Czp)/(A CF)
    gain = 100.0
    vx = 15 * 0.065755208 / (1 + (15 + 1 + 0.5) / gain)
    vy_scale = 1.0 / (1 + (3187.5 + 3200 + 350 + 200) / (gain * 3200))
    expected = sum(1 for code in range(1, 128) if (code - 0.5) / 128 * vy_scale < vx)
    assert expected == 111
    assert code_of(icarus_model, nominal(a1_gain_db=40), 2) == expected


def test_a_missing_parameter_stops_the_model(icarus_model):
    args = [arg for arg in nominal() if not arg.startswith("+cz3=")]
    result = icarus(icarus_model, args, *conversions.VECTORS[1])
    assert "cz3 is missing" in result.stdout + result.stderr
    assert "z = " not in result.stdout


def da_level(code, a1_gain):
    """O1 - VCM of the DA: |z| units over CF, less the loss of A1's gain on SN and ZFT
    (every Cz, CF, Cp_sn and Cp_zft, with Szf closed)."""
    return abs(code) * 25.0 / (3200.0 + (3187.5 + 3200.0 + 350.0 + 200.0) / a1_gain)


def test_follower_hold_gives_a3_gain(icarus_model):
    # vector 2: z = 126, aout = VCM + v A / (1 + A)
    code, aout = result_of(icarus_model, nominal(a3_gain_db=40), 2)
    v = da_level(code, 10.0 ** (84 / 20))
    assert code == 126
    assert aout == pytest.approx(1.5 + v * 100.0 / 101.0, abs=2e-6)


def test_inverter_hold_carries_the_stray_of_p1(icarus_model):
    # vector 3: z = -126, aout = VCM - A v (Ch + Cp1) / ((Ch + Cbal) (1 + A) + Cp1)
    code, aout = result_of(icarus_model, nominal(a3_gain_db=40, cp1_ff=400, cbal_ff=0), 3)
    v = da_level(code, 10.0 ** (84 / 20))
    assert code == -126
    assert aout == pytest.approx(1.5 - 100.0 * v * 4400.0 / (4000.0 * 101.0 + 400.0), abs=2e-6)


def test_balance_capacitor_takes_back_the_stray(icarus_model):
    # vector 3 with Cbal = Cp1 = 400 fF and A = 40 dB: the stray and the balance cancel to
    # (Ch + Cp1) / ((Ch + Cp1) (1 + A) + Cp1), well apart from the unbalanced case above
    code, aout = result_of(icarus_model, nominal(a3_gain_db=40, cp1_ff=400, cbal_ff=400), 3)
    v = da_level(code, 10.0 ** (84 / 20))
    assert code == -126
    assert aout == pytest.approx(1.5 - 100.0 * v * 4400.0 / (4400.0 * 101.0 + 400.0), abs=2e-6)


def test_nominal_aout_is_within_the_logic_bound(icarus_model):
    for vector in (2, 3, 6, 7):
        code, aout = result_of(icarus_model, nominal(), vector)
        assert abs(conversions.aout_error_lsb(code, aout)) < 0.25
