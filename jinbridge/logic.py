"""Sequencer RTL bench and reset test in Icarus Verilog, built from source on every run."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ["rtl/jinbridge_sar.sv"]
BENCHES = {
    "bench": ("jinbridge_sar_tb", ["tb/sar_channel.sv", "tb/jinbridge_sar_tb.sv"]),
    "reset": ("jinbridge_sar_reset_tb", ["tb/jinbridge_sar_reset_tb.sv"]),
}
TOOLS = ("iverilog", "vvp")


class LogicBenchError(RuntimeError):
    pass


def figure(text, name):
    """The one integer printed as 'name = N'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = pattern.findall(text)
    if len(values) != 1:
        raise LogicBenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicBenchError(f"'{name}' is not a count: {values[0]!r}")
    return int(values[0])


BENCH_LINES = {
    "case": re.compile(r"^(?P<verdict>ok  |FAIL) (?P<name>[^:]+): .+$"),
    "listed": re.compile(r"^(?P<verdict>MISS|PASS) listed: (?P<name>[^:]+): .+ \(.+\)$"),
    "mismatch": re.compile(r"^mismatch pairs\d+ at \d+(\.\d+)? ns: .+$"),
    "compares": re.compile(r"^half periods checked against the contract sequence: \d+ and \d+$"),
    "figure": re.compile(r"^(failures|listed_misses) = \S*$"),
    "finish": re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$"),
}


def bench_cases(text):
    """Verdict of every case line, by name; any line of another form is an error."""
    cases = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        kind = next((kind for kind, pattern in BENCH_LINES.items() if pattern.match(line)), None)
        if kind is None:
            raise LogicBenchError(f"unparsed bench line: {line!r}")
        if kind in ("case", "listed"):
            match = BENCH_LINES[kind].match(line)
            name = match["name"]
            if name in cases:
                raise LogicBenchError(f"case reported twice: {name}")
            verdict = match["verdict"].strip()
            cases[name] = verdict if kind == "case" else f"{verdict} listed"
    if not cases:
        raise LogicBenchError("the bench reported no case")
    return cases


def bench_result(text):
    """(failures, listed misses) of the RTL bench, which must agree with its own case lines."""
    cases = bench_cases(text)
    failures = figure(text, "failures")
    listed_misses = figure(text, "listed_misses")
    failed = sum(verdict == "FAIL" for verdict in cases.values())
    missed = sum(verdict == "MISS listed" for verdict in cases.values())
    if failures != failed:
        raise LogicBenchError(f"failures = {failures} but {failed} FAIL lines")
    if listed_misses != missed:
        raise LogicBenchError(f"listed_misses = {listed_misses} but {missed} MISS lines")
    return failures, listed_misses


def reset_unknowns(text):
    unknowns = figure(text, "reset_unknowns")
    if not re.search(r"^output samples checked: [1-9]\d*$", text, re.MULTILINE):
        raise LogicBenchError("the reset test checked no output sample")
    return unknowns


def find_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise LogicBenchError(f"missing tools: {', '.join(missing)}")


def build(work, name):
    top, sources = BENCHES[name]
    image = work / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    command += [str(ROOT / source) for source in SEQUENCER + sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{name}_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise LogicBenchError(f"{name} did not build:\n{result.stderr}")
    return image


def run(work, name, image):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicBenchError(f"{name} exited with {result.returncode}:\n{result.stderr}")
    return result.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        find_tools()
        bench_text = run(work, "bench", build(work, "bench"))
        reset_text = run(work, "reset", build(work, "reset"))
        failures, listed_misses = bench_result(bench_text)
        unknowns = reset_unknowns(reset_text)
    except LogicBenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 2

    for line in bench_text.splitlines():
        if line.startswith(("FAIL", "MISS listed", "PASS listed")):
            print(line, file=sys.stderr)
    print(f"failures = {failures}")
    print(f"listed_misses = {listed_misses}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
