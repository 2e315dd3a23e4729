#!/usr/bin/env python3
"""Types out the results tables of the README and the datasheet from the spec/values.csv of one
`signoff run` of each configuration, between the marker lines of each file.

    python3 doc/results.py build/signoff
"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jinbridge.dac import parse_values  # noqa: E402

CORNERS = ("typ", "slow_cold", "fast_hot")
# benches whose decks or commands simulate the dac_array cell, extracted once it has a layout
WITH_ARRAY = {"convert", "cal_probe", "dac", "hold", "sampler", "comp_noise", "vcmt_loop", "array_weights"}
VIEWS = {"logic": "RTL", "flow": "flow", "model": "model, extracted array", "lu_b": "drawn layout",
         "wide_space": "drawn layout"}
CONFIGS = ("jinbridge", "dac_array")
MARKERS = {
    "README.md": ("<!-- results: typed out by doc/results.py -->", "<!-- end of results -->"),
    "doc/datasheet.rst": (".. results: typed out by doc/results.py", ".. end of results"),
}
BUDGET_MARKERS = (".. budgets: typed out by doc/results.py", ".. end of budgets")


def rows_of(config):
    """(name, figure, limit text, unit, corners, seeded) of every [[spec]] row, in the order the files give them."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    files = data.get("include", [])
    files = [files] if isinstance(files, str) else files
    specs = list(data.get("spec", []))
    for name in files:
        specs += tomllib.loads((ROOT / name).read_text()).get("spec", [])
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
        bounds = (spec.get("min"), spec.get("max"), bool(spec.get("stretch")))
        rows.append((spec["name"], spec["figure"], limit, spec.get("unit", ""), corners, "samples" in spec, bounds))
    return rows


def margin(values, bounds):
    """Distance of the worst value inside its limit, negative outside; blank for a printed row."""
    low, high, stretch = bounds
    numbers = [value for _, value in values]
    if not numbers or (low is None and high is None):
        return ""
    found = []
    if low is not None:
        found.append(min(numbers) - low)
    if high is not None:
        found.append(high - max(numbers))
    text = f"{min(found):.3g}"
    return text + " (stretch)" if stretch else text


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


HEADER = ["row", "limit", "unit", "typ", "slow_cold", "fast_hot", "margin", "view"]


def records(config, csv_path):
    values = values_of(csv_path)
    out = []
    for name, figure, limit, unit, corners, seeded, bounds in rows_of(config):
        bench = figure.split(".")[0]
        view = VIEWS.get(bench, "schematic, extracted array" if bench in WITH_ARRAY else "schematic")
        measured = values.get(name, [])
        cells = [cell(measured, corner, seeded) if corner in corners else "" for corner in CORNERS]
        out.append([name, limit, unit] + cells + [margin(measured, bounds), view])
    return out


def markdown(rows):
    lines = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def restructured(rows):
    lines = [".. csv-table::", "   :header: " + ", ".join(HEADER), ""]
    for row in rows:
        lines.append("   " + ", ".join('"' + text.replace('"', '""') + '"' for text in row))
    return lines


def fill(path, start, stop, body):
    """Puts body between the file's own marker lines, which must be there once each."""
    text = (ROOT / path).read_text().splitlines()
    if text.count(start) != 1 or text.count(stop) != 1 or text.index(start) > text.index(stop):
        raise ValueError(f"{path}: the marker lines {start!r} and {stop!r} are not there once each, in order")
    text = text[: text.index(start) + 1] + [""] + body + [""] + text[text.index(stop):]
    (ROOT / path).write_text("\n".join(text) + "\n")


def printed(spec, bench, where):
    """Every figure that a command bench printed in one run."""
    path = spec / bench / where.replace(" sample ", "_sample_") / "command.log"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return parse_values(path.read_text())


def seeds(values, row):
    return [where for where, _ in values.get(row, []) if " sample " in where]


def budgets(spec, values):
    """The architecture's budgets beside the run's figures, line by line, as csv-table lines."""
    model = {corner: printed(spec, "model", corner) for corner in CORNERS}
    lines = [".. csv-table:: Noise and distortion at -1 dBFS, uV rms at the input, model",
             "   :header: line, budget, typ, slow_cold, fast_hot", ""]
    for name, label, budget in (
        ("quantization", "quantization", "508"),
        ("comparator", "comparator noise", "275"),
        ("ktc", "kT/C", "40"),
        ("sampling", "sampling distortion", "320"),
        ("static", "residual DNL and calibration", "250"),
        ("total", "total", "800 (700 planned)"),
    ):
        cells = [f"{model[corner][f'budget_{name}_uv']:.0f}" for corner in CORNERS]
        lines.append(f'   "{label}", "{budget}", ' + ", ".join(cells))
    lines.append('   "SNDR (dB)", "57", ' + ", ".join(f"{model[corner]['sndr_db']:.2f}" for corner in CORNERS))

    sampled = {where: printed(spec, "model", where) for where in seeds(values, "dnl")}
    if not sampled:
        raise ValueError("the run has no seeded dnl values")
    msb = max(max(abs(run[f"dnl_t{code}"]) for code in (256, 512, 768)) for run in sampled.values())
    residue = max(run["residue_lsb"] for run in sampled.values())
    off = max(run["trim_off_best_codes"] for run in sampled.values())
    coupling = max(value for _, value in values.get("plate_weights", [(None, float("nan"))]))
    dnl = max(run["dnl_lsb"] for run in sampled.values())
    lines += ["", f".. csv-table:: DNL after calibration, LSB, model, {len(sampled)} seeds at typ",
              "   :header: line, budget, run", ""]
    lines.append(f'   "MSB mismatch, codes below 256, 512 and 768", "0.45", "{msb:.3f}"')
    lines.append(f'   "trim residue at the code found", "0.125", "{residue:.3f}"')
    far = max(run["trim_far_draws"] for run in sampled.values())
    lines.append(f'   "calibration noise, largest distance from the best code over 100 calibrations", "0.1 LSB rms", '
                 f'"{int(off)} codes"')
    lines.append(f'   "calibrations more than one code from the best, of 100 a seed", "rare", "{int(far)} at most"')
    lines.append(f'   "extracted coupling (plate_weights)", "0.1", "{coupling:.3f}"')
    lines.append(f'   "largest DNL", "0.7", "{dnl:.3f}"')

    convert = printed(spec, "convert", "typ")
    lines += ["", ".. csv-table:: Power at typ, uW, convert bench on transistors",
              "   :header: supply, blocks, budget, run", ""]
    lines.append(f'   VDDB, "bias cell with the VCMT follower", 10, {convert["power_vddb_uw"]:.1f}')
    lines.append(f'   VREF, "DAC and the VCMT divider", 18, {convert["power_vref_uw"]:.1f}')
    lines.append(f'   VDD, "preamplifier, latch, drivers, sampler", 17, {convert["power_vdd_uw"]:.1f}')
    lines.append(f'   all, , "200 (70 at most, 45 planned)", {convert["power_uw"]:.1f}')
    return lines


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    run = Path(argv[1])
    tables = []
    for config in CONFIGS:
        rows = records(ROOT / "signoff" / f"{config}.toml", run / config / "spec" / "values.csv")
        title = "The converter's configuration:" if config == "jinbridge" else "The drawn array's own configuration:"
        tables.append((title, rows))
    for path, (start, stop) in MARKERS.items():
        body = []
        for title, rows in tables:
            body += [title, ""] + (markdown(rows) if path.endswith(".md") else restructured(rows)) + [""]
        fill(path, start, stop, body[:-1])
    spec = run / "jinbridge" / "spec"
    fill("doc/datasheet.rst", *BUDGET_MARKERS, budgets(spec, values_of(spec / "values.csv")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
