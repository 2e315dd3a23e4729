import re
import subprocess
from pathlib import Path

import pytest

from jinbridge import logic
from jinbridge.logic import LogicBenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

VDD = 1.2
FIRST_RISE_NS = 31.25
PERIOD_NS = 62.5
# RST_N rises at 100 ns, so the third rising edge is the first to see it, and calibration
# starts 33 edges later after the synchroniser and the 32-period bias wait
CALIBRATION_EDGE = 2 + 33
NORMAL_EDGE = CALIBRATION_EDGE + 5 * 1 * 2 * 13 + 32


def read(name):
    return (CASES / name).read_text()


def test_bench_failures_and_listed_misses_are_read():
    assert logic.bench_result(read("logic_bench_output.txt")) == (2, 1)


def test_failure_that_is_not_listed_is_counted():
    assert logic.bench_result(read("logic_bench_unlisted_failure.txt")) == (1, 1)


def test_listed_case_that_passes_is_reported():
    assert logic.bench_result(read("logic_bench_listed_passes.txt")) == (0, 0)
    cases = logic.bench_cases(read("logic_bench_listed_passes.txt"))
    assert cases["calibration bridge 0.50 -1.20 LSB offset 5.0 LSB"] == "PASS listed"


@pytest.mark.parametrize("name", [
    # a listed miss that failures counts too
    "logic_bench_listed_counted.txt",
    # one case both listed and failed
    "logic_bench_listed_and_failed.txt",
    # a listed miss left out of listed_misses
    "logic_bench_listed_uncounted.txt",
    "logic_bench_inconsistent.txt",
    "logic_bench_truncated.txt",
    "logic_bench_garbled.txt",
    "logic_bench_garbled_line.txt",
    "logic_bench_no_listed_figure.txt",
    "logic_bench_repeated_case.txt",
])
def test_bad_bench_output_fails(name):
    with pytest.raises(LogicBenchError):
        logic.bench_result(read(name))


def test_main_prints_both_counts(tmp_path, monkeypatch, capsys):
    outputs = {"bench": read("logic_bench_unlisted_failure.txt"), "reset": read("logic_reset_output.txt")}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "find_tools", lambda: None)
    monkeypatch.setattr(logic, "build", lambda work, name: name)
    monkeypatch.setattr(logic, "run", lambda work, name, image: outputs[image])
    assert logic.main() == 0
    printed = capsys.readouterr()
    assert re.search(r"^failures = 1$", printed.out, re.MULTILINE)
    assert re.search(r"^listed_misses = 1$", printed.out, re.MULTILINE)
    assert re.search(r"^MISS listed: calibration bridge 0.50 -1.20 LSB", printed.err, re.MULTILINE)


def test_main_fails_on_garbled_bench_output(tmp_path, monkeypatch, capsys):
    outputs = {"bench": read("logic_bench_garbled_line.txt"), "reset": read("logic_reset_output.txt")}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "find_tools", lambda: None)
    monkeypatch.setattr(logic, "build", lambda work, name: name)
    monkeypatch.setattr(logic, "run", lambda work, name, image: outputs[image])
    assert logic.main() != 0
    assert "failures" not in capsys.readouterr().out


def test_repeated_figure_fails():
    with pytest.raises(LogicBenchError):
        logic.figure("failures = 1\nfailures = 0\n", "failures")


def test_reset_unknowns_are_read():
    assert logic.reset_unknowns(read("logic_reset_output.txt")) == 3


def test_reset_test_that_checked_nothing_fails():
    with pytest.raises(LogicBenchError):
        logic.reset_unknowns(read("logic_reset_unchecked.txt"))


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None)
    with pytest.raises(LogicBenchError):
        logic.find_tools()


def test_garbled_source_fails_the_build(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.BENCHES, "bench", ("jinbridge_sar_tb", ["tests/cases/logic_garbled.sv"]))
    with pytest.raises(LogicBenchError):
        logic.build(tmp_path, "bench")


@pytest.fixture(scope="module")
def smoke_figures():
    subprocess.run(["make", "cosim"], cwd=ROOT, check=True, capture_output=True)
    result = subprocess.run(["ngspice", "-b", str(CASES / "logic_cosim_smoke.cir")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", result.stdout, re.MULTILINE):
        figures[name] = float(value)
    return figures


def edge_ns(index, falling=False):
    return FIRST_RISE_NS + index * PERIOD_NS + (PERIOD_NS / 2 if falling else 0.0)


@pytest.mark.parametrize("name, expected_ns", [
    # SAMPLE_TOP is high through the bias wait; the second calibration conversion raises it again
    ("sample_top_rise", edge_ns(CALIBRATION_EDGE + 13)),
    ("sample_top_fall", edge_ns(CALIBRATION_EDGE + 4, falling=True)),
    # LATCH_SET first fires in the last sampling period, whose decision is dropped
    ("latch_set_rise", edge_ns(CALIBRATION_EDGE + 4, falling=True)),
    ("latch_set_fall", edge_ns(CALIBRATION_EDGE + 5)),
    ("latch_set_last_rise", edge_ns(CALIBRATION_EDGE + 11, falling=True)),
    ("sample_rise", edge_ns(NORMAL_EDGE, falling=True)),
    ("sample_fall", edge_ns(NORMAL_EDGE + 5)),
    ("cal_done_rise", edge_ns(NORMAL_EDGE)),
    # the first raw result leaves in period 12 of the first calibration conversion, the tenth
    # in the last one, and the first VALID in period 15 of the first conversion
    ("cal_valid_rise", edge_ns(CALIBRATION_EDGE + 12)),
    ("cal_valid_fall", edge_ns(CALIBRATION_EDGE + 13)),
    ("cal_valid_last_rise", edge_ns(CALIBRATION_EDGE + 9 * 13 + 12)),
    ("valid_rise", edge_ns(NORMAL_EDGE + 15)),
    ("valid_fall", edge_ns(NORMAL_EDGE + 16)),
])
def test_cosim_edges(smoke_figures, name, expected_ns):
    # bridges and the cosimulation each add 0.1 ns
    assert smoke_figures[name] * 1e9 == pytest.approx(expected_ns, abs=1.0)


@pytest.mark.parametrize("name, expected", [
    ("sample_top_wait", VDD),
    ("trimp3_first_trial", VDD),
    ("dac_n9_first_reset", VDD),
    ("code7_first_b", VDD),
    ("code0_first_b", VDD),
    # a tied decision reads both sides alike, so a pair sums to -1 quarter unit, inside the
    # window the centred threshold keeps
    ("trimp3_end", VDD),
    # plate 5 on P and raw 64 on N from the bias wait into calibration
    ("dac_p5_wait", VDD),
    ("dac_p4_wait", 0.0),
    ("dac_n4_wait", VDD),
    ("dac_n0_wait", 0.0),
    # the N side leaves its step code for the sampling codes in the last calibration period,
    # and the top plates reset at those codes through the settling periods
    ("dac_n9_before_done", VDD),
    ("dac_n13_before_done", 0.0),
    ("dac_p4_before_done", VDD),
    ("sample_top_last_cal", 0.0),
    ("sample_top_settling", VDD),
    ("dac_n9_settling", VDD),
    ("dac_n5_settling", 0.0),
    # the N side samples one LSB-array unit below the P side
    ("dac_p4_sampling", VDD),
    ("dac_p0_sampling", 0.0),
    ("dac_n4_sampling", 0.0),
    ("dac_n0_sampling", VDD),
    ("dac_n3_sampling", VDD),
])
def test_cosim_levels(smoke_figures, name, expected):
    assert smoke_figures[name] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("name, expected", [
    ("cal_valid_periods_calibration", 10),
    ("cal_valid_periods_conversion", 0),
    ("valid_periods_calibration", 0),
])
def test_cosim_strobe_periods(smoke_figures, name, expected):
    assert smoke_figures[name] == pytest.approx(expected, abs=0.05)
