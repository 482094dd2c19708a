"""Conversions on the Verilator model, and the linearity and error figures taken from them."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "obj" / "albite_run"
VCM = 1.5
VREF = 1.0
FULL_SCALE = 127
RESULT = re.compile(r"^z = (-?\d+|error)$")
AOUT = re.compile(r"^aout = (.*)$")
VOLTS = re.compile(r"^-?\d+\.\d+$")
COUNT = re.compile(r"^vectors = (\d+)$")

# sign (1 = negative x), x, y, VIN - VCM in volts; the vectors of the specification's table
VECTORS = {
    1: (0, 1, 1, 0.494140625),
    2: (0, 15, 1, 0.065755208),
    3: (1, 15, 1, 0.065494792),
    4: (0, 1, 15, -1.376953125),
    5: (0, 7, 3, -0.417689732),
    6: (0, 9, 12, 0.0078125),
    7: (1, 3, 5, 0.016276042),
    8: (0, 2, 1, 1.2),
}


class ModelError(RuntimeError):
    pass


def ideal_code(sign, x, y, vdiff, vref=VREF):
    """128 x (VIN - VCM) / (y VREF) with the sign of x, clipped at full scale."""
    raw = (-1 if sign else 1) * 128.0 * x * vdiff / (y * vref)
    return max(-FULL_SCALE, min(FULL_SCALE, raw))


def aout_error_lsb(code, aout, vcm=VCM, vref=VREF):
    """AOUT against VCM + z VREF/128, in LSB."""
    return (aout - vcm) * 128.0 / vref - code


def read_results(text, expected):
    """(code, AOUT in volts) of every vector that the run top printed, in order.

    Each code must be followed by its AOUT before the next code; a refused vector, a
    hold that never closed, or a missing or garbled line fails.
    """
    results, count = [], None
    for line in text.splitlines():
        line = line.strip()
        match = RESULT.match(line)
        if match:
            if match.group(1) == "error":
                raise ModelError(f"vector {len(results) + 1} was refused with ERR")
            if results and results[-1][1] is None:
                raise ModelError(f"vector {len(results)} has no aout line")
            results.append([int(match.group(1)), None])
            continue
        match = AOUT.match(line)
        if match:
            if not results or results[-1][1] is not None:
                raise ModelError(f"aout line without its code: {line!r}")
            if match.group(1) == "none":
                raise ModelError(f"no hold closed after vector {len(results)}")
            if not VOLTS.match(match.group(1)):
                raise ModelError(f"aout not understood: {line!r}")
            results[-1][1] = float(match.group(1))
            continue
        match = COUNT.match(line)
        if match:
            count = int(match.group(1))
    if count is None:
        raise ModelError("the model run did not finish its vector list")
    if count != len(results) or count != expected:
        raise ModelError(f"the model converted {len(results)} vectors of {expected}")
    if results and results[-1][1] is None:
        raise ModelError(f"vector {len(results)} has no aout line")
    for code, _ in results:
        if abs(code) > FULL_SCALE:
            raise ModelError(f"code {code} is beyond full scale")
    return [tuple(result) for result in results]


def read_codes(text, expected):
    """The signed codes that the run top printed, in order; any other outcome fails."""
    return [code for code, _ in read_results(text, expected)]


def convert(vectors, plusargs, folder, binary=BINARY, timeout=600):
    """Codes of the model for a list of (sign, x, y, vdiff), one process for the list."""
    return [code for code, _ in convert_with_aout(vectors, plusargs, folder, binary, timeout)]


def convert_with_aout(vectors, plusargs, folder, binary=BINARY, timeout=600):
    """(code, AOUT in volts) of the model for a list of (sign, x, y, vdiff)."""
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"{binary} is missing; make model builds it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vector_file = folder / "vectors.txt"
    vector_file.write_text("".join(f"{sign} {x} {y} {vdiff:.12f}\n"
                                   for sign, x, y, vdiff in vectors))
    result = subprocess.run([str(binary), *plusargs, f"+vectors={vector_file}"],
                            capture_output=True, text=True, timeout=timeout, cwd=folder)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model run failed, see {folder}/model.log")
    return read_results(result.stdout, len(vectors))


# LINEARITY AT X = Y

def transitions(code_at, low, high, step, halvings, lowest=-FULL_SCALE + 1, highest=FULL_SCALE):
    """Input of each code transition c (the lowest input with code >= c), lowest to highest.

    code_at takes a list of inputs and returns their codes. A ramp from low to high in
    steps of step brackets each transition, and every bracket is then halved together.
    A transition that the ramp never crosses is None, as for a missing end code.
    """
    count = int(round((high - low) / step)) + 1
    ramp = [low + index * step for index in range(count)]
    codes = code_at(ramp)
    brackets, edges = {}, {}
    for target in range(lowest, highest + 1):
        upper = next((index for index, code in enumerate(codes) if code >= target), None)
        if upper is None or upper == 0:
            edges[target] = None
        else:
            brackets[target] = [ramp[upper - 1], ramp[upper]]
    for _ in range(halvings):
        targets = list(brackets)
        middles = [(brackets[target][0] + brackets[target][1]) / 2 for target in targets]
        for target, middle, code in zip(targets, middles, code_at(middles)):
            brackets[target][1 if code >= target else 0] = middle
    edges.update({target: sum(bracket) / 2 for target, bracket in brackets.items()})
    return dict(sorted(edges.items()))


def dnl(edges):
    """Worst |DNL| in LSB and its code, from the transitions, by the mean code width.

    The end codes have one edge only and are not judged. A code whose edge the ramp
    never crossed, or that is no wider than zero, is missing and reads 1 LSB.
    """
    targets = sorted(edges)
    if len(targets) < 3:
        raise ModelError("too few transitions for a DNL")
    missing = [target for target in targets if edges[target] is None]
    if missing:
        return 1.0, missing[0]
    mean = (edges[targets[-1]] - edges[targets[0]]) / (len(targets) - 1)
    if mean <= 0:
        raise ModelError("the transitions do not rise with the input")
    worst_code, worst = None, -1.0
    for lower, upper in zip(targets, targets[1:]):
        value = max((edges[upper] - edges[lower]) / mean - 1.0, -1.0)
        if abs(value) > worst:
            worst_code, worst = lower, abs(value)
    return worst, worst_code


# ERROR OVER A GRID

def grid(quarter_steps=4, vdiff_limit=1.5):
    """Every sign, x and y, with VIN - VCM at quarter-LSB steps of the code within the
    input range, from code -128 to +128."""
    vectors = []
    for sign in (0, 1):
        for x in range(1, 16):
            for y in range(1, 16):
                lsb = y * VREF / (128.0 * x)
                for step in range(-128 * quarter_steps, 128 * quarter_steps + 1):
                    vdiff = step / quarter_steps * lsb
                    if abs(vdiff) <= vdiff_limit:
                        vectors.append((sign, x, y, vdiff))
    return vectors


def worst_error(vectors, codes):
    """Largest |z - ideal| in LSB and its vector."""
    if len(vectors) != len(codes) or not vectors:
        raise ModelError("vectors and codes do not pair up")
    errors = [abs(code - ideal_code(*vector)) for vector, code in zip(vectors, codes)]
    index = max(range(len(errors)), key=errors.__getitem__)
    return errors[index], vectors[index]


def rounding_misses(vectors, codes):
    """Vectors off a code edge whose code is not the rounded ideal."""
    misses = 0
    for vector, code in zip(vectors, codes):
        ideal = ideal_code(*vector)
        if abs(abs(ideal - round(ideal)) - 0.5) > 1e-6 and code != round(ideal):
            misses += 1
    return misses
