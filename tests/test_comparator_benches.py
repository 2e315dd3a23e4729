import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
STANDINS = Path(__file__).parent / "cases" / "comparator_standins.spice"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_bench(bench, tmp_path, offset=0.0, memory=0.0, delay=2e-9, transparent=0):
    """Run a comparator bench on behavioural stand-ins at 1.2 V and return its figures."""
    lines = (ROOT / "benches" / bench).read_text().splitlines()
    header = [
        lines[0],
        ".param vdd=1.2 vref=0.9",
        f".param test_offset={offset} test_memory={memory} test_delay={delay} test_transparent={transparent}",
        f".include {STANDINS}",
    ]
    deck = tmp_path / bench
    deck.write_text("\n".join(header + lines[1:]) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600
    )
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


@pytest.mark.parametrize("offset, memory", [(1.3e-3, 0.2e-3), (-2.1e-3, 0.05e-3), (0.4e-3, -0.3e-3)])
def test_offset_and_memory_come_apart(tmp_path, offset, memory):
    figures, _ = run_bench("comp_offset.sp", tmp_path, offset=offset, memory=memory)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert figures["memory_mv"] == pytest.approx(abs(memory) * 1e3, abs=0.01)
    assert figures["memory_favours_last"] == (1 if memory > 0 else 0)


@pytest.mark.parametrize("offset, message", [
    (20e-3, "decision low at the top of the window"),
    (-20e-3, "decision high at the bottom of the window"),
])
def test_offset_outside_the_window_gives_no_figure(tmp_path, offset, message):
    figures, output = run_bench("comp_offset.sp", tmp_path, offset=offset)
    assert "offset_mv" not in figures
    assert "memory_mv" not in figures
    assert f"pass 0: {message}" in output


@pytest.mark.parametrize("delay", [2e-9, 4e-9])
def test_resolve_time_follows_the_set_edge(tmp_path, delay):
    figures, _ = run_bench("comp_speed.sp", tmp_path, delay=delay)
    # the stand-in's bridges add about 0.1 ns to its flip-flop delay
    assert figures["resolve_ns"] == pytest.approx(delay * 1e9 + 0.1, abs=0.1)


def test_flip_at_the_reset_edge_gives_no_figure(tmp_path):
    figures, output = run_bench("comp_speed.sp", tmp_path, transparent=1)
    assert "resolve_ns" not in figures
    assert "decision flipped before the set edge" in output
