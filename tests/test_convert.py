import shutil
import subprocess
import sys
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import conversions  # noqa: E402
import convert_input  # noqa: E402
import model_agreement  # noqa: E402
from spicerun import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
INPUTS = tomllib.loads((CASES / "convert_inputs.toml").read_text())
DECK = (ROOT / "benches" / "convert.sp").read_text()


def conversion_line(name):
    lines = [line for line in (CASES / name).read_text().splitlines()
             if line.startswith("conversion:")]
    assert len(lines) == 1
    return lines[0]


# INPUT OF MAKE CONVERT

def given(case):
    return {name: case.get(name, "") for name in ("vector", "x", "y", "vin")}


@pytest.mark.parametrize("case", INPUTS["good"], ids=str)
def test_good_input_gives_the_deck_parameters(case):
    values = convert_input.parameters(case.get("corner", "typical"), **given(case))
    assert values == case["at"]


@pytest.mark.parametrize("case", INPUTS["bad"], ids=str)
def test_bad_input_is_refused_with_its_reason(case):
    with pytest.raises(convert_input.InputError, match=case["error"]):
        convert_input.parameters(case.get("corner", "typical"), **given(case))


def test_supplies_of_the_corners():
    assert convert_input.corner_supplies() == {
        "typical": Decimal("3.3"), "slow": Decimal("3.0"),
        "slow_cold": Decimal("3.0"), "fast": Decimal("3.6")}


def test_command_line_prints_the_at_arguments(capsys):
    assert convert_input.main(["--x=-7", "--y=3", "--vin=1.2"]) == 0
    assert capsys.readouterr().out.split() == [
        "--at", "vector=0", "--at", "xneg=1", "--at", "xmag=7", "--at", "ymag=3",
        "--at", "vdiff=-0.3"]
    assert convert_input.main(["--vector=2", "--vin=1.2"]) == 2
    assert "not both" in capsys.readouterr().err


# CONVERSION LINE

def test_conversion_line_of_a_given_input():
    conversion = model_agreement.parse_conversion(conversion_line("convert_input_log.txt"))
    assert conversion == model_agreement.Conversion(0, 1, 7, 3, -0.3, 90, 89.6)
    assert not conversion.refused


def test_conversion_line_of_a_refused_input():
    conversion = model_agreement.parse_conversion(conversion_line("convert_refused_log.txt"))
    assert conversion == model_agreement.Conversion(0, 0, 1, 0, 0.1, 0)
    assert conversion.refused


@pytest.mark.parametrize("old, new", [
    ("sign 1", "sign 2"),
    ("sign 1, ", ""),
    ("x 7", "x -7"),
    ("x 7", "x 16"),
    ("y 3", "y"),
    ("-0.3 V", "-0.3"),
    ("-0.3 V", "-0.3e V"),
    ("-0.3 V", "nan V"),
    ("-0.3 V", "-2.5 V"),
    ("code 90", "code 9O"),
    ("code 90", "code 128"),
    ("ideal 89.6", "ideal 89.7"),
    ("ideal 89.6, ", ""),
    ("error 0.4", "error 0.6"),
    (" LSB", ""),
    ("ideal 89.6, error 0.4 LSB", "ERR"),
    ("y 3", "y 0"),
])
def test_garbled_or_missing_field_fails(old, new):
    line = conversion_line("convert_input_log.txt")
    assert old in line
    with pytest.raises(MeasureError):
        model_agreement.parse_conversion(line.replace(old, new))


def test_refusal_only_at_y_zero_with_code_zero():
    line = conversion_line("convert_refused_log.txt")
    with pytest.raises(MeasureError, match="ERR at y = 2"):
        model_agreement.parse_conversion(line.replace("y 0", "y 2"))
    with pytest.raises(MeasureError, match="code 5"):
        model_agreement.parse_conversion(line.replace("code 0", "code 5"))


def test_the_log_holds_exactly_one_conversion_line():
    text = (CASES / "convert_input_log.txt").read_text()
    assert model_agreement.conversion_of(text).code == 90
    with pytest.raises(MeasureError, match="0 conversion lines"):
        model_agreement.conversion_of(text.replace("conversion:", "conversion"))
    with pytest.raises(MeasureError, match="2 conversion lines"):
        model_agreement.conversion_of(text + conversion_line("convert_input_log.txt") + "\n")
    with pytest.raises(MeasureError, match="garbled"):
        model_agreement.conversion_of(text.replace("VIN - VCM", "VIN-VCM"))


# DECK PARAMETERS
# The deck's vector block and input check, run alone in ngspice.

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def deck_inputs(tmp_path, parameters):
    vectors = DECK[DECK.index("* VECTORS"):DECK.index(".option")]
    check = DECK[DECK.index(".control"):DECK.index("* CONVERSION")]
    echo = ('echo "inputs: $&sign_bit $&x_magnitude $&y_magnitude $&input_diff $&ideal"\n'
            "quit 0\n.endc\n")
    given = "".join(f".param {name}={value}\n" for name, value in parameters.items())
    deck = tmp_path / "inputs.sp"
    deck.write_text("inputs\n" + vectors + "vload load 0 0\nrload load 0 1k\n" + check + echo
                    + ".param vdd=3.3 vddd=1.2\n" + given + ".end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    lines = [line for line in result.stdout.splitlines() if line.startswith(("inputs:", "convert:"))]
    return result.returncode, lines


@needs_ngspice
@pytest.mark.parametrize("vector", sorted(conversions.VECTORS))
def test_deck_presets_are_the_table(tmp_path, vector):
    status, lines = deck_inputs(tmp_path, {"vector": vector})
    assert status == 0 and len(lines) == 1
    sign, x, y, vdiff, ideal = map(float, lines[0].split()[1:])
    table = conversions.VECTORS[vector]
    assert (sign, x, y) == table[:3]
    assert vdiff == pytest.approx(table[3], rel=1e-5)
    assert ideal == pytest.approx(conversions.ideal_code(*table), abs=1e-4)


@needs_ngspice
def test_deck_takes_a_given_input(tmp_path):
    status, lines = deck_inputs(tmp_path, {"vector": 0, "xneg": 1, "xmag": 7, "ymag": 3,
                                           "vdiff": -0.3})
    assert status == 0 and lines == ["inputs: 1 7 3 -0.3 89.6"]


@needs_ngspice
@pytest.mark.parametrize("parameters, words", [
    ({"vector": 0}, "the sign of x is -1"),
    ({"vector": 0, "xneg": 0, "ymag": 1, "vdiff": 0}, "x is -1"),
    ({"vector": 0, "xneg": 0, "xmag": 7.5, "ymag": 1, "vdiff": 0}, "x is 7.5"),
    ({"vector": 0, "xneg": 0, "xmag": 1, "ymag": 16, "vdiff": 0}, "y is 16"),
    ({"vector": 0, "xneg": 0, "xmag": 1, "ymag": 1}, "VIN is -97.5 V"),
    ({"vector": 0, "xneg": 0, "xmag": 1, "ymag": 1, "vdiff": 1.81}, "VIN is 3.31 V"),
    ({"vector": 9}, "the sign of x is -1"),
])
def test_deck_refuses_an_input_out_of_range(tmp_path, parameters, words):
    status, lines = deck_inputs(tmp_path, parameters)
    assert status == 1 and len(lines) == 1 and words in lines[0]
