#!/usr/bin/env python3
"""Types out a table of the spectrum bench's figures for the datasheet, one column for each corner's
file that `make spectrum` leaves in build/spectrum.

    python3 doc/spectrum_table.py build/spectrum/typ.txt build/spectrum/slow_cold.txt build/spectrum/fast_hot.txt
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from jinbridge.dac import BenchError, parse_values  # noqa: E402

ROWS = [
    ("conversions", "conversions", "count", "{:.0f}"),
    ("input_khz", "input frequency", "kHz", "{:.1f}"),
    ("trim_code", "search code after calibration", "code", "{:.0f}"),
    ("sndr_db", "SNDR, transistors", "dB", "{:.2f}"),
    ("model_sndr_db", "SNDR, model at the same instants and search code", "dB", "{:.2f}"),
    ("ideal_sndr_db", "SNDR, ideal quantiser of the sampled input", "dB", "{:.2f}"),
    ("lag_ns", "lag of the fitted sine behind the ideal quantiser's, transistors", "ns", "{:.2f}"),
    ("model_lag_ns", "lag of the fitted sine behind the ideal quantiser's, model", "ns", "{:.2f}"),
    ("codes_off_model", "codes unlike the model's", "count", "{:.0f}"),
    ("largest_off_model", "largest difference from the model", "code", "{:.0f}"),
    ("codes_off_ideal", "codes unlike the ideal quantiser's", "count", "{:.0f}"),
    ("largest_off_ideal", "largest difference from the ideal quantiser", "code", "{:.0f}"),
    ("codes_off_fitted", "codes unlike an ideal quantiser of the fitted sine", "count", "{:.0f}"),
    ("farthest_off_fitted_lsb", "farthest of those from its transition", "LSB", "{:.2f}"),
]


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    columns = {}
    for name in argv[1:]:
        path = Path(name)
        try:
            figures = parse_values(path.read_text())
        except (OSError, BenchError) as error:
            print(f"spectrum_table: {path}: {error}", file=sys.stderr)
            return 1
        missing = [row for row, *_ in ROWS if row not in figures]
        if missing:
            print(f"spectrum_table: {path} has no {', '.join(missing)}", file=sys.stderr)
            return 1
        columns[path.stem] = figures
    lines = [".. csv-table:: Spectrum of the whole converter on transistors, -1 dBFS near Nyquist",
             "   :header: figure, unit, " + ", ".join(columns), ""]
    for row, label, unit, form in ROWS:
        values = ", ".join(f'"{form.format(figures[row])}"' for figures in columns.values())
        lines.append(f'   "{label}", "{unit}", {values}')
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
