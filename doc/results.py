#!/usr/bin/env python3
"""Types out the README's results table from the spec/values.csv of one `signoff run`.

    python3 doc/results.py build/signoff/jinbridge/spec/values.csv signoff/jinbridge.toml
"""

import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("typ", "slow_cold", "fast_hot")
# benches whose decks or commands simulate the dac_array cell, extracted once it has a layout
WITH_ARRAY = {"convert", "cal_probe", "dac", "hold", "sampler", "comp_noise", "vcmt_loop", "array_weights"}


def rows_of(config):
    """(name, figure, limit text, unit, corners, seeded) of every [[spec]] row, in the order the files give them."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    files = data.get("include", [])
    files = [files] if isinstance(files, str) else files
    specs = list(data.get("spec", []))
    for name in files:
        specs += tomllib.loads(Path(name).read_text()).get("spec", [])
    rows = []
    for spec in specs:
        bounds = []
        if "min" in spec:
            bounds.append(f"at least {spec['min']:g}")
        if "max" in spec:
            bounds.append(f"at most {spec['max']:g}")
        limit = ", ".join(bounds) or "printed"
        if spec.get("stretch"):
            limit += " (stretch)"
        if "samples" in spec:
            limit += f", {spec['samples']} seeds"
        corners = spec.get("corners", ["typ"] if "samples" in spec else list(CORNERS))
        rows.append((spec["name"], spec["figure"], limit, spec.get("unit", ""), corners, "samples" in spec))
    return rows


def values_of(path):
    """{row: [(where, value)]} from a values.csv, which must have its header."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: columns {reader.fieldnames}")
        for record in reader:
            table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return table


def cell(values, corner, seeded):
    found = [(where, value) for where, value in values if where == corner or where.startswith((corner + " ", corner + ","))]
    if not found:
        return "not measured"
    if seeded:
        numbers = [value for _, value in found]
        if len(numbers) == 2 and "3sigma" in found[0][0]:
            return f"{numbers[0]:.4g} to {numbers[1]:.4g} (mean ±3 sigma)"
        return f"{min(numbers):.4g} to {max(numbers):.4g} over {len(numbers)} seeds"
    return " / ".join(f"{value:.4g}" for _, value in found)


def table(config, csv_path):
    values = values_of(csv_path)
    lines = ["| row | limit | unit | typ | slow_cold | fast_hot | view |", "|---|---|---|---|---|---|---|"]
    for name, figure, limit, unit, corners, seeded in rows_of(config):
        bench = figure.split(".")[0]
        view = "schematic, extracted array" if bench in WITH_ARRAY else "schematic"
        if bench in ("logic", "flow", "model", "lu_b", "wide_space"):
            view = {"logic": "RTL", "flow": "flow", "model": "model", "lu_b": "drawn layout", "wide_space": "drawn layout"}[bench]
        measured = values.get(name, [])
        cells = [cell(measured, corner, seeded) if corner in corners else "" for corner in CORNERS]
        lines.append(f"| {name} | {limit} | {unit} | " + " | ".join(cells) + f" | {view} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    print(table(argv[2], argv[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
