"""Runs each block's shortest bench at the crossings of the specified ranges and writes doc/crossings.rst.

Every bench runs through `signoff sim` on crossings/jinbridge_crossings.toml, one corner at a time,
and the rows it reports are copied from the run's spec/table.md, failures too.
"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/jinbridge_crossings.toml"
NAME = "jinbridge_crossings"

CROSSINGS = {
    "fast_hot_low": "ff transistors, 1.08 V, 85 C, bcs passives",
    "slow_cold_high": "ss transistors, 1.32 V, -40 C, wcs passives",
    "slow_bcs": "ss transistors, 1.08 V, -40 C, bcs passives",
    "fast_wcs": "ff transistors, 1.32 V, 85 C, wcs passives",
}

BENCHES = {
    "sampler": "sampler",
    "hold": "sampler and DAC",
    "dac": "DAC and drivers",
    "comp_speed": "comparator",
    "comp_offset": "comparator",
    "comp_noise": "comparator",
    "comp_release": "comparator with the drivers and DAC",
    "preamp_loop": "preamplifier",
    "vcmt_loop": "bias",
    "startup": "bias",
    "cal_probe": "whole converter",
}

COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")


class CrossingError(RuntimeError):
    pass


def read_table(path):
    """Rows of a signoff spec/table.md as dictionaries keyed by its column names."""
    if not path.is_file():
        raise CrossingError(f"{path}: no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise CrossingError(f"{path}: not a table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if tuple(header) != COLUMNS:
        raise CrossingError(f"{path}: columns {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(COLUMNS):
            raise CrossingError(f"{path}: row of {len(cells)} cells: {line}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def run_bench(bench, corners, log_dir):
    """Runs one bench at each corner in turn; returns (corner, rows or an error text) pairs."""
    results = []
    for corner in corners:
        log = log_dir / f"{bench}.{corner}.log"
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
        with log.open("w") as out:
            status = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT).returncode
        table = ROOT / "build" / "signoff" / f"{NAME}.sim.{bench}" / "spec" / "table.md"
        try:
            rows = read_table(table)
            if not rows:
                raise CrossingError("the run reported no row")
            results.append((corner, rows))
        except CrossingError as error:
            results.append((corner, f"signoff sim exited with {status}: {error}; see {log.relative_to(ROOT)}"))
        if table.is_file():
            table.unlink()
    return bench, results


def revision():
    """Short hash of the checked-out revision, with a mark when the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError(f"git rev-parse failed: {head.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def document(results, at_revision="an unnamed revision"):
    lines = [
        "Crossings",
        "=========",
        "",
        f"Each block's shortest bench was run once at revision {at_revision} at the crossings of the specified ranges that lie beyond the three "
        "sign-off corners, by ``make crossings`` (``signoff sim crossings/jinbridge_crossings.toml BENCH --corner C --samples 0``, "
        "schematic cells with the extracted DAC array where the configuration gives its layout). The crossing of slow "
        "process and cold is the slow_cold sign-off corner itself, so it is not repeated here. Every row is listed as "
        "the run reported it, met or not.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Conditions",
    ]
    for name, text in CROSSINGS.items():
        lines += [f"   * - {name}", f"     - {text}"]
    for bench, per_corner in results:
        lines += ["", bench, "-" * len(bench), "", f"Block: {BENCHES[bench]}.", ""]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Row", "     - Limit",
                  "     - Value", "     - Status"]
        for corner, rows in per_corner:
            if isinstance(rows, str):
                lines += [f"   * - {corner}", "     - (none)", "     -", "     -", f"     - {rows}"]
                continue
            for row in rows:
                value = f"{row['Worst']} {row['Unit']}".strip()
                lines += [f"   * - {corner}", f"     - {row['Row']}", f"     - {row['Limit']}", f"     - {value}",
                          f"     - {row['Status']} ({row['Where']})"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--jobs", type=int, default=4, help="benches run side by side")
    parser.add_argument("--bench", action="append", choices=sorted(BENCHES), help="only these benches")
    parser.add_argument("--output", default=str(ROOT / "doc" / "crossings.rst"))
    args = parser.parse_args(argv)
    benches = args.bench or list(BENCHES)
    log_dir = ROOT / "build" / "crossings"
    log_dir.mkdir(parents=True, exist_ok=True)
    at_revision = revision()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda bench: run_bench(bench, list(CROSSINGS), log_dir), benches))
    Path(args.output).write_text(document(results, at_revision))
    failed = [(bench, corner) for bench, per_corner in results for corner, rows in per_corner if isinstance(rows, str)]
    for bench, corner in failed:
        print(f"crossings: {bench} at {corner} gave no table", file=sys.stderr)
    print(f"crossings: wrote {args.output}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
