"""Types out the datasheet plots in doc/plots/ from the run folders of one whole `signoff run`.

    signoff run signoff/jinbridge.toml
    python3 doc/plots.py build/signoff/jinbridge/spec

The DNL and INL come from the model run of the seed with the largest DNL, the spectrum from the
corner with the lowest SNDR, the trim table and the on-resistance from the typical corner.
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jinbridge.dac import parse_values  # noqa: E402

OUT = ROOT / "doc" / "plots"
SIZE = (5, 3.2)


def need(path):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing")
    return path


def values(spec):
    """{row: [(where, value)]} of the run's values.csv."""
    table = {}
    with open(need(spec / "values.csv"), newline="") as handle:
        for record in csv.DictReader(handle):
            table.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return table


def folder(where):
    """Run folder name of a values.csv place, 'typ sample 3' or 'typ'."""
    return where.replace(" sample ", "_sample_")


def columns(path):
    with open(need(path), newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"plots: {path} has no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def linearity(spec, table):
    where, worst = max(table["dnl"], key=lambda item: item[1])
    data = columns(spec / "model" / folder(where) / "model_linearity.csv")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4.4), dpi=100, sharex=True)
    upper.plot(data["code"], data["dnl_lsb"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model, extracted array, {where}: DNL {worst:.3f} LSB", fontsize=9)
    lower.plot(data["code"], data["inl_lsb"], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    save(figure, "model_linearity.png")


def spectrum(spec, table):
    where, worst = min(table["sndr"], key=lambda item: item[1])
    data = columns(spec / "model" / folder(where) / "model_spectrum.csv")
    frequency = [index * 1e3 / 4096 for index in data["bin"]]
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot(frequency, data["power_db"], linewidth=0.6)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB of the signal)")
    axes.set_title(f"Model, 4096 points, -1 dBFS, {where}: SNDR {worst:.2f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    save(figure, "model_spectrum.png")


def trim_table(spec):
    found = parse_values(need(spec / "dac" / "typ" / "command.log").read_text())
    codes = list(range(32))
    errors = [found[f"error_c{code:02d}"] for code in codes]
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot(codes, errors, "o-", markersize=3)
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("search code (TRIM)")
    axes.set_ylabel("32-code weight error (LSB)")
    axes.set_title("Bridge trim, extracted array, typ")
    axes.grid(alpha=0.3)
    save(figure, "trim_table.png")


def sampler_ron(spec):
    text = need(spec / "sampler" / "typ" / "run.log").read_text()
    text = "\n".join(line for line in text.splitlines() if line.startswith("ron_"))
    points = sorted((int(name[4:]), value) for name, value in parse_values(text).items() if name[4:].isdigit())
    if not points:
        sys.exit("plots: the sampler log has no ron_ values")
    figure, axes = plt.subplots(figsize=SIZE, dpi=100)
    axes.plot([mv / 1000 for mv, _ in points], [ohm for _, ohm in points], "o-", markersize=3)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("Ron (Ohm)")
    axes.set_title("Input gate on-resistance, extracted array, typ")
    axes.grid(alpha=0.3)
    save(figure, "sampler_ron.png")


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    spec = Path(argv[1])
    OUT.mkdir(exist_ok=True)
    table = values(spec)
    linearity(spec, table)
    spectrum(spec, table)
    trim_table(spec)
    sampler_ron(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
