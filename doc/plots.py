#!/usr/bin/env python3
"""usage: plots.py conversion O1.TXT | loop A1_LOOP_DIR | settle SLOW.TXT SLOW_COLD.TXT | transfer TABLE
       | hold AOUT.TXT | aout TABLE"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

DOC = Path(__file__).resolve().parent
VCM = 1.5
LSB = 1.0 / 128


def columns(path, count):
    """Numeric columns of a whitespace table; a short or garbled line is an error."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) < count:
            raise SystemExit(f"{path}:{number}: expected {count} columns, got {line!r}")
        try:
            rows.append([float(field) for field in fields[:count]])
        except ValueError:
            raise SystemExit(f"{path}:{number}: unparsed line {line!r}")
    if not rows:
        raise SystemExit(f"{path}: no data")
    return list(zip(*rows))


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / f"{name}.png", dpi=100)
    print(f"plots: wrote doc/{name}.png")


def conversion(path):
    time, o1 = columns(path, 2)
    figure, axes = plt.subplots(figsize=(7, 3))
    axes.plot([t * 1e6 for t in time], o1, linewidth=0.8)
    axes.axhline(VCM, color="grey", linewidth=0.5)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("O1 (V)")
    axes.set_title("O1 over one conversion, vector 2 (x = 15, y = 1), typical")
    axes.grid(True, linewidth=0.3)
    save(figure, "o1_conversion")


def loop(folder):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    files = sorted(Path(folder).glob("*/loop.txt"))
    if not files:
        raise SystemExit(f"{folder}: no */loop.txt")
    for path in files:
        frequency, gain, _, angle = columns(path, 4)
        magnitude.semilogx(frequency, gain, linewidth=0.8, label=path.parent.name)
        phase.semilogx(frequency, angle, linewidth=0.8)
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.set_ylim(-40, 120)
    magnitude.legend(fontsize=6, ncol=2)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.set_title("A1 loop gain in each configuration, extracted op-amps and arrays, slow")
    save(figure, "a1_loop")


def settle(slow, slow_cold):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3), sharey=False)
    windows = [("SAMPLE transfer", 1.5e-6), ("POLARITY reset", 3.0e-6), ("MSB trial", 4.0e-6)]
    for path, label in ((slow, "slow"), (slow_cold, "slow_cold")):
        time, o1 = columns(path, 2)
        for panel, (title, edge) in zip(axes, windows):
            points = [(t, v) for t, v in zip(time, o1) if edge <= t <= edge + 0.495e-6]
            final = points[-1][1]
            panel.plot([(t - edge) * 1e9 for t, _ in points],
                       [(v - final) / LSB for _, v in points], linewidth=0.8, label=label)
            panel.set_title(title, fontsize=9)
    for panel in axes:
        panel.axhspan(-0.5, 0.5, color="grey", alpha=0.2)
        panel.set_ylim(-3, 3)
        panel.set_xlabel("time after the edge (ns)")
        panel.grid(True, linewidth=0.3)
    axes[0].set_ylabel("O1 - final (LSB)")
    axes[0].legend(fontsize=7)
    figure.suptitle("A1 settling at x = -15, y = 1, extracted op-amps and arrays", fontsize=10)
    save(figure, "settle")


def transfer(path):
    vdiff, code, dnl, _ = columns(path, 4)
    millivolts = [v * 1000 for v in vdiff]
    figure, (curve, error) = plt.subplots(2, 1, figsize=(5, 4), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    curve.step(millivolts, code, where="post", linewidth=0.8)
    curve.set_ylabel("code")
    error.plot(millivolts, dnl, linewidth=0.8)
    error.set_ylabel("DNL (LSB)")
    error.set_xlabel("VIN - VCM (mV)")
    for axes in (curve, error):
        axes.grid(True, linewidth=0.3)
    curve.set_title("model transfer at x = y = 1, extracted blocks, typical", fontsize=9)
    save(figure, "transfer")


def hold(path):
    time, aout, o1, p1, p2 = columns(path, 5)
    start = 10.8e-6
    points = [index for index, t in enumerate(time) if t >= start]
    figure, axes = plt.subplots(figsize=(7, 3.2))
    for values, label in ((o1, "O1"), (p1, "P1 (Ch top)"), (p2, "P2 (Ch bottom)"),
                          (aout, "AOUT")):
        axes.plot([time[i] * 1e6 for i in points], [values[i] for i in points],
                  linewidth=0.9, label=label)
    for edge, text in ((11.0, "DONE: store"), (11.5, "DA, sample"), (12.0, "inverter hold")):
        axes.axvline(edge, color="grey", linewidth=0.5)
        axes.text(edge + 0.02, 2.7, text, fontsize=7)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_ylim(0.3, 2.9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, linewidth=0.3)
    axes.set_title("S/H at code -126, vector 3 (x = -15, y = 1), typical", fontsize=9)
    save(figure, "aout_hold")


def aout(path):
    code, error = columns(path, 2)
    figure, axes = plt.subplots(figsize=(5, 3))
    axes.plot(code, error, linewidth=0.8)
    axes.axhspan(-0.5, 0.5, color="grey", alpha=0.15)
    axes.set_xlabel("code")
    axes.set_ylabel("AOUT - (VCM + z VREF/128) (LSB)")
    axes.set_ylim(-0.6, 0.6)
    axes.grid(True, linewidth=0.3)
    axes.set_title("model AOUT error at x = y = 1, extracted blocks, typical", fontsize=9)
    save(figure, "aout_error")


PLOTS = {"conversion": (conversion, 1), "loop": (loop, 1), "settle": (settle, 2),
         "transfer": (transfer, 1), "hold": (hold, 1), "aout": (aout, 1)}

if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in PLOTS or len(sys.argv) != PLOTS[sys.argv[1]][1] + 2:
        raise SystemExit(__doc__)
    PLOTS[sys.argv[1]][0](*sys.argv[2:])
