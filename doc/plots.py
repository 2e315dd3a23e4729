"""Types out the datasheet plots in doc/plots/ from the logs of two runs at typ, schematic cells with the extracted DAC array.

    signoff sim signoff/jinbridge.toml dac --corner typ
    signoff sim signoff/jinbridge.toml sampler --corner typ
    python3 doc/plots.py
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jinbridge.dac import parse_values  # noqa: E402

RUNS = ROOT / "build" / "signoff"
OUT = ROOT / "doc" / "plots"


def read(bench, log, only=None):
    path = RUNS / f"jinbridge.sim.{bench}" / "spec" / bench / "typ" / log
    if not path.is_file():
        sys.exit(f"plots: {path} is missing; run signoff sim signoff/jinbridge.toml {bench} --corner typ")
    text = path.read_text()
    if only:
        text = "\n".join(line for line in text.splitlines() if line.startswith(only))
    return parse_values(text)


def trim_table():
    values = read("dac", "command.log")
    codes = list(range(32))
    errors = [values[f"error_c{code:02d}"] for code in codes]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(codes, errors, "o-", markersize=3)
    axes.axhline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("search code (TRIM)")
    axes.set_ylabel("32-code weight error (LSB)")
    axes.set_title("Bridge trim, extracted array, typ")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "trim_table.png")


def sampler_ron():
    values = read("sampler", "run.log", only="ron_")
    points = sorted((int(name[4:]), value) for name, value in values.items()
                    if name.startswith("ron_") and name[4:].isdigit())
    if not points:
        sys.exit("plots: the sampler log has no ron_ values")
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot([mv / 1000 for mv, _ in points], [ohm for _, ohm in points], "o-", markersize=3)
    axes.set_xlabel("input (V)")
    axes.set_ylabel("Ron (Ohm)")
    axes.set_title("Input gate on-resistance, extracted array, typ")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "sampler_ron.png")


if __name__ == "__main__":
    OUT.mkdir(exist_ok=True)
    trim_table()
    sampler_ron()
