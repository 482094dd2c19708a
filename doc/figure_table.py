#!/usr/bin/env python3
"""Writes the datasheet's table of figures from the values.csv of signoff runs."""

import csv
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- figures: begin -->"
END = "<!-- figures: end -->"
CORNERS = ["typical", "slow", "slow_cold", "fast"]

# where each bench's figures come from
WHOLE = "extracted op-amps and arrays"
SOURCES = {
    "convert": WHOLE,
    "zero": WHOLE,
    "settle": WHOLE,
    "a1_loop": WHOLE,
    "powerup": WHOLE,
    "a1_ota": "extracted A1",
    "a1_open": "extracted A1",
    "a2_loop": "extracted A2",
    "a2_decide": "extracted A2",
    "sh": "extracted S/H",
    "sh_loop": "extracted S/H",
    "sh_offset": "extracted S/H",
    "sh_inverter": "extracted S/H",
    "model_dnl": "model, extracted blocks",
    "logic": "model, RTL",
    "flow": "routed logic",
    "xy_coupling": "extracted",
    "zf_coupling": "extracted",
}
FIGURE_SOURCES = {"convert.model_diff_lsb": "model against the extracted circuit",
                  "convert.model_aout_diff_lsb": "model against the extracted circuit"}


def rows_of(paths):
    """Every [[spec]] row of the configurations and limits files, by name."""
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "name" not in row or "figure" not in row:
                raise SystemExit(f"{path}: a row without a name or figure")
            rows[row["name"]] = row
    return rows


def values_of(paths):
    """Row name to a list of (corner, value) from values.csv files."""
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise SystemExit(f"{path}: not a values.csv")
            for line in reader:
                corner = re.split(r"[ ,]", line["where"].strip(), maxsplit=1)[0]
                try:
                    value = float(line["value"])
                except ValueError:
                    raise SystemExit(f"{path}: unparsed value {line['value']!r} in row {line['row']}")
                values.setdefault(line["row"], []).append((corner, value))
    return values


def worst(row, numbers):
    """The value nearest to failing the row's limit."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(numbers, key=lambda v: min(v - low, high - v))
    if high is not None:
        return max(numbers)
    if low is not None:
        return min(numbers)
    raise SystemExit(f"row {row['name']} has no limit")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text += f" ({row['statistic']} of {row['samples']})"
    if row.get("stretch"):
        text += ", stretch"
    return text


def table(rows, values):
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | unit | source |",
             "| --- | --- | " + " | ".join("---" for _ in CORNERS) + " | --- | --- |"]
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        found = values.get(name, [])
        cells = []
        for corner in CORNERS:
            numbers = [value for where, value in found if where == corner]
            cells.append(f"{worst(row, numbers):.4g}" if numbers else "")
        if not found:
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        source = FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench, "schematic"))
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {row.get('unit', '')} | {source} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 4 or "--values" not in argv:
        raise SystemExit("usage: figure_table.py DATASHEET RUN_LABEL CONFIG.toml... --values values.csv...")
    split = argv.index("--values")
    datasheet, label, configs, csvs = Path(argv[1]), argv[2], argv[3:split], argv[split + 1:]
    if not configs or not csvs:
        raise SystemExit("figure_table.py: no configuration or no values.csv given")
    text = datasheet.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise SystemExit(f"{datasheet}: the figure markers are missing or repeated")
    body = (f"{BEGIN}\n<!-- written by doc/figure_table.py from the values.csv of {label} -->\n\n"
            f"{table(rows_of(configs), values_of(csvs))}\n\n{END}")
    head, rest = text.split(BEGIN)
    datasheet.write_text(head + body + rest.split(END)[1])


if __name__ == "__main__":
    main(sys.argv)
