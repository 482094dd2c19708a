#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROL = ROOT / "rtl/albite_ctrl.sv"
TESTBENCH = ROOT / "rtl/albite_ctrl_tb.sv"
RESET_TESTBENCH = ROOT / "rtl/albite_ctrl_reset_tb.sv"
MODEL = ROOT / "model/albite_model.sv"
MODEL_ARGS = ROOT / "model/nominal.args"


class LogicError(RuntimeError):
    pass


def read_plusargs(path):
    """The plusargs of an arguments file, one a line; blank lines are skipped."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no arguments file {path}")
    plusargs = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if not re.fullmatch(r"\+[A-Za-z_]\w*(=\S*)?", line):
            raise LogicError(f"{path}:{number}: not a plusarg: {line}")
        plusargs.append(line)
    if not plusargs:
        raise LogicError(f"no plusargs in {path}")
    return plusargs


def count(text, name):
    """The count printed exactly once as 'name = N'; a missing, repeated or garbled line is an error."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise LogicError(f"{name} not printed")
    if len(lines) > 1:
        raise LogicError(f"{name} printed {len(lines)} times")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"unparsed line: {lines[0]}")
    return int(match.group(1))


def simulate(folder, name, sources, plusargs=()):
    """Build one testbench in Icarus, run it in folder and return what it printed."""
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"no source {source}")
    vvp = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), *map(str, sources)],
                           capture_output=True, text=True)
    (folder / f"{name}.build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed on {name}:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp), *plusargs], cwd=folder, capture_output=True,
                         text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"vvp failed on {name} with exit {run.returncode}:\n"
                         f"{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def echo(text, hidden):
    """Pass the simulator's lines on, less the figures that are printed once at the end."""
    for line in text.splitlines():
        if not any(re.match(rf"\s*{name}\s*=", line) for name in hidden):
            print(line)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="the sequencer's testbench around the model and its reset test, in Icarus")
    parser.add_argument("folder", nargs="?", help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--model", default=MODEL, help="model source")
    parser.add_argument("--args", default=MODEL_ARGS, help="model plusargs, one a line")
    parser.add_argument("--strict", action="store_true",
                        help="exit 1 unless both counts are zero")
    options = parser.parse_args(argv)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder and no SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        text = simulate(folder, "albite_ctrl_reset_tb", [RESET_TESTBENCH, CONTROL])
        echo(text, ["reset_unknowns"])
        unknowns = count(text, "reset_unknowns")

        plusargs = read_plusargs(options.args)
        text = simulate(folder, "albite_ctrl_tb",
                        [TESTBENCH, CONTROL, Path(options.model).resolve()], plusargs)
        echo(text, ["failures"])
        # an $error of the model is a failure too, though the testbench does not see it
        failures = count(text, "failures") + len(re.findall(r"(?m)^ERROR:", text))
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    if options.strict and (failures or unknowns):
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
