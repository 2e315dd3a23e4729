import math
from pathlib import Path

import numpy as np
import pytest

from jinbridge import parameters
from jinbridge.parameters import ParameterError

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * math.pi * parameters.FREQUENCY
UNITS = [1, 2, 4, 8, 16, 1, 2, 4, 8, 16, 1, 0.5, 0.25, 0.25]


def case(name):
    return (CASES / name).read_text()


def array_log(weights=None, top_farad=5.2e-12, x_farad=5.7e-12, x_to_top=0.031, drop=None):
    """Log of the array deck for an array whose row k scales the unit weights by 1 - 0.01 k."""
    lines = []
    for side in "pn":
        for code in range(parameters.SIDE_CODES):
            for plate in range(parameters.PLATES):
                if weights is None:
                    value = UNITS[plate] * 0.029 * (1 - 0.01 * code)
                else:
                    value = weights[side][code][plate]
                lines.append(f"weight_{side}_{code:02d}_{plate:02d} = {value:.12e}")
                lines.append(f"xweight_{side}_{code:02d}_{plate:02d} = {UNITS[plate] * 0.03 * (1 - 0.005 * code):.12e}")
        top = -1 / (OMEGA * top_farad)
        lines += [f"top_{side}_re = 1.0e-03", f"top_{side}_im = {top:.12e}"]
        lines += [f"x_{side}_re = 2.0e-03", f"x_{side}_im = {-1 / (OMEGA * x_farad):.12e}"]
        lines += [f"xtop_{side}_re = 0.0", f"xtop_{side}_im = {x_to_top * top:.12e}"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop + " ")]
    return "\n".join(lines) + "\n"


def test_array_reads_each_row_and_side():
    result = parameters.array_from_log(array_log())
    for side in "pn":
        weights = result[side]["weights"]
        assert weights.shape == (16, 14)
        assert weights[0, 9] == pytest.approx(16 * 0.029)
        assert weights[15, 0] == pytest.approx(0.029 * 0.85)
        assert weights[3, 12] == pytest.approx(0.25 * 0.029 * 0.97)


def test_array_reads_the_bridge_node_rows():
    result = parameters.array_from_log(array_log())
    assert result["p"]["x_weights"][2, 4] == pytest.approx(16 * 0.03 * 0.99)
    assert result["n"]["x_weights"][0, 11] == pytest.approx(0.5 * 0.03)


def test_array_missing_bridge_node_weight_fails():
    with pytest.raises(ParameterError, match="xweight_n_03_07"):
        parameters.array_from_log(array_log(drop="xweight_n_03_07"))


def test_array_node_capacitances_and_transfer():
    result = parameters.array_from_log(array_log(top_farad=5.2e-12, x_farad=5.7e-12, x_to_top=0.031))
    for side in "pn":
        assert result[side]["top_farad"] == pytest.approx(5.2e-12, rel=1e-6)
        assert result[side]["x_farad"] == pytest.approx(5.7e-12, rel=1e-6)
        assert result[side]["x_to_top"] == pytest.approx(0.031, rel=1e-6)


def test_array_sides_are_kept_apart():
    weights = {
        "p": [[0.01 * (plate + 1)] * 14 for plate in range(16)],
        "n": [[0.02 * (plate + 1)] * 14 for plate in range(16)],
    }
    result = parameters.array_from_log(array_log(weights=weights))
    assert result["p"]["weights"][4, 0] == pytest.approx(0.05)
    assert result["n"]["weights"][4, 0] == pytest.approx(0.10)


def test_array_missing_weight_fails():
    with pytest.raises(ParameterError, match="weight_n_07_13"):
        parameters.array_from_log(array_log(drop="weight_n_07_13"))


def test_array_negative_weight_fails():
    weights = {side: [[0.03] * 14 for _ in range(16)] for side in "pn"}
    weights["n"][11][2] = -0.03
    with pytest.raises(ParameterError, match="side n weights"):
        parameters.array_from_log(array_log(weights=weights))


def test_array_garbled_line_fails():
    log = array_log().replace("weight_p_05_05 = ", "weight_p_05_05 = 1.2.")
    with pytest.raises(ParameterError):
        parameters.array_from_log(log)


def test_array_value_printed_twice_fails():
    log = array_log() + "weight_p_00_00 = 3.0e-02\n"
    with pytest.raises(ParameterError):
        parameters.array_from_log(log)


def test_array_capacitance_of_wrong_sign_fails():
    log = array_log(x_farad=-5.7e-12)
    with pytest.raises(ParameterError, match="x_farad"):
        parameters.array_from_log(log)


def test_array_deck_reads_the_n_side_in_quadrature():
    text = parameters.array_deck(".include h", ".include n")
    assert "itopn 0 TOPN dc 0 ac 0 90" in text
    assert "let weight_p_03_05 = real(i(vbp5))" in text
    assert "let weight_n_03_05 = imag(i(vbn5))" in text
    assert "alter @ixn[acphase] = 90" in text
    assert "let xweight_n_03_05 = imag(i(vbn5))" in text
    assert text.count("ac lin 1 1e+06 1e+06") == 2 * 16 + 4


PASS = parameters.Ramp(0.7e-3, 0.94e-3, 3, two_way=True)


def test_offset_pass_known_answer():
    decisions = parameters.decisions_from_log(case("parameters_offset_pass.log"), PASS)
    assert decisions[:7] == [False, False, False, False, True, True, True]
    found = parameters.trips(PASS, decisions)
    assert found["trip_up"] == pytest.approx(0.7e-3 + 1.5 * 0.08e-3)
    assert found["trip_down"] == pytest.approx(0.94e-3 - 1.5 * 0.08e-3)


def test_offset_pass_missing_decision_fails():
    with pytest.raises(ParameterError, match="decision_09"):
        parameters.decisions_from_log(case("parameters_offset_missing.log"), PASS)


def test_offset_pass_garbled_decision_fails():
    with pytest.raises(ParameterError):
        parameters.decisions_from_log(case("parameters_offset_garbled.log"), PASS)


def test_offset_pass_outside_its_window_fails():
    ramp = parameters.Ramp(-16e-3, 16e-3, 8)
    with pytest.raises(ParameterError, match="outside the window"):
        parameters.trips(ramp, [False] * 12)
    with pytest.raises(ParameterError, match="outside the window"):
        parameters.trips(ramp, [False] + [True] * 11)
    with pytest.raises(ParameterError, match="between 16.0000 and 17.0000 mV"):
        parameters.trips(ramp, [False] * 11 + [True])
    two_way = parameters.Ramp(-1e-3, 1e-3, 4, two_way=True)
    with pytest.raises(ParameterError, match="downward trip between"):
        parameters.trips(two_way, [False] * 4 + [True] * 9 + [False])


def hysteretic(offset, memory, log=None):
    """A comparator whose upward trip is offset + memory and downward trip offset - memory."""
    def decide(ramp):
        if log is not None:
            log.append(ramp)
        last, decisions = False, []
        for level in ramp.anchors():
            last = level > (offset - memory if last else offset + memory)
            decisions.append(last)
        return decisions
    return decide


@pytest.mark.parametrize("offset", [0.83e-3, -4.21e-3, 0.0, 12.5e-3])
@pytest.mark.parametrize("memory", [0.0, 0.02e-3, -0.02e-3])
def test_offset_search_finds_offset_and_memory(offset, memory):
    passes = []
    result = parameters.offset_search(hysteretic(offset, memory, passes))
    step = passes[-1].step()
    assert step <= parameters.RESOLUTION
    assert result["offset_v"] == pytest.approx(offset, abs=step / 2 + 1e-12)
    assert result["memory_v"] == pytest.approx(memory, abs=step / 2 + 1e-12)
    assert len(passes) == len(parameters.QUICK_STEPS)


@pytest.mark.parametrize("memory", [0.6e-3, -0.6e-3])
def test_offset_search_with_a_large_memory_ramps_both_ways(memory):
    passes = []
    result = parameters.offset_search(hysteretic(1.1e-3, memory, passes))
    assert result["offset_v"] == pytest.approx(1.1e-3, abs=0.05e-3)
    assert result["memory_v"] == pytest.approx(memory, abs=0.05e-3)
    assert len(passes) == len(parameters.QUICK_STEPS) + len(parameters.WIDE_STEPS)


def test_offset_search_outside_the_window_fails():
    with pytest.raises(ParameterError, match="outside the window"):
        parameters.offset_search(hysteretic(20e-3, 0.0))


def test_noise_known_answer():
    result = parameters.noise_from_log(case("parameters_noise.log"))
    assert result["gain"] == pytest.approx(16.09765118974)
    assert result["noise_v"] == pytest.approx(3.249352551674e-3 / 16.09765118974)


def test_noise_negative_gain_fails():
    with pytest.raises(ParameterError, match="gain"):
        parameters.noise_from_log(case("parameters_noise_negative.log"))


def test_noise_missing_value_fails():
    with pytest.raises(ParameterError, match="output_noise"):
        parameters.noise_from_log("gain = 16.0\n")


def sampler_log(total_ohm, offset=0.0):
    """Every gate carries the same drop when R*C is equal, so the unit gate is 32 times the total."""
    lines = []
    drop = parameters.TEST_CURRENT * 32 * total_ohm
    for index, level in enumerate(parameters.input_levels()):
        lines.append(f"input_{index:02d} = {level + offset:.9e}")
        for plate in parameters.UNITS:
            lines.append(f"plate_{index:02d}_{plate:02d} = {level + offset + drop:.9e}")
    return "\n".join(lines) + "\n"


def test_sampler_known_answer():
    result = parameters.sampler_from_log(sampler_log(60.0, offset=0.0064))
    assert len(result["input_v"]) >= 10
    assert result["input_v"][0] == pytest.approx(0.0064)
    assert result["input_v"][-1] == pytest.approx(0.9064)
    assert result["ron_ohm"] == pytest.approx([60.0] * parameters.INPUT_LEVELS, rel=1e-6)


def test_sampler_unequal_gates_combine_in_parallel():
    log = sampler_log(60.0)
    # plate 9 holds half the units, so doubling its drop halves its conductance
    drop = parameters.TEST_CURRENT * 32 * 60.0
    level = parameters.input_levels()[4]
    log = log.replace(f"plate_04_09 = {level + drop:.9e}", f"plate_04_09 = {level + 2 * drop:.9e}")
    result = parameters.sampler_from_log(log)
    assert result["ron_ohm"][4] == pytest.approx(60.0 * 32 / 24)
    assert result["ron_ohm"][3] == pytest.approx(60.0)


def test_sampler_real_log():
    result = parameters.sampler_from_log(case("parameters_sampler.log"))
    assert np.all((result["ron_ohm"] > 40) & (result["ron_ohm"] < 80))
    assert result["input_v"][0] < result["input_v"][-1]


def test_sampler_plate_below_its_input_fails():
    log = sampler_log(60.0).replace("plate_07_06 = ", "plate_07_06 = -")
    with pytest.raises(ParameterError, match="plate 6"):
        parameters.sampler_from_log(log)


def test_sampler_missing_level_fails():
    last = f"input_{parameters.INPUT_LEVELS - 1:02d}"
    log = "\n".join(line for line in sampler_log(60.0).splitlines() if not line.startswith(last))
    with pytest.raises(ParameterError, match=last):
        parameters.sampler_from_log(log)


def leakage_log(supply=1.2, points=parameters.SWEEP_POINTS, garble=None):
    levels = np.linspace(parameters.SWEEP_LOW, supply, points)
    lines = [f"supply = {supply:.12e}", f"top_points = {points:.12e}", f"x_points = {points:.12e}"]
    lines += ["vcmt_level = 3.45e-01", "vcmt_level = 3.45e-01"]
    for label, scale in (("top", 1e-9), ("x", -2e-9)):
        for point, level in enumerate(levels):
            lines.append(f"{label}_v_{point} = {level:.6g}")
            lines.append(f"{label}_a_{point} = {scale * math.exp(-level / 0.03):.6g}")
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(garble[0], garble[1])
    return text


def test_leakage_known_answer():
    result = parameters.leakage_from_log(leakage_log())
    assert result["top_v"][0] == pytest.approx(-0.15)
    assert result["top_v"][-1] == pytest.approx(1.2)
    assert result["top_a"][0] == pytest.approx(1e-9 * math.exp(5), rel=1e-5)
    assert result["x_a"][0] == pytest.approx(-2e-9 * math.exp(5), rel=1e-5)
    assert len(result["x_v"]) == parameters.SWEEP_POINTS


def test_leakage_reads_vcmt():
    assert parameters.leakage_from_log(leakage_log())["vcmt_v"] == pytest.approx(0.345)


@pytest.mark.parametrize("level", ["", "vcmt_level = 3.45e-01\n", "vcmt_level = 1.1\nvcmt_level = 1.1\n"])
def test_leakage_without_a_plain_vcmt_fails(level):
    log = leakage_log().replace("vcmt_level = 3.45e-01\nvcmt_level = 3.45e-01\n", level)
    with pytest.raises(ParameterError, match="VCMT"):
        parameters.leakage_from_log(log)


def test_leakage_sweep_short_of_the_supply_fails():
    log = leakage_log().replace("supply = 1.2", "supply = 1.32")
    with pytest.raises(ParameterError, match="not -0.15 to 1.32"):
        parameters.leakage_from_log(log)


def test_leakage_point_count_fails():
    with pytest.raises(ParameterError, match="points"):
        parameters.leakage_from_log(leakage_log(points=40))


def test_leakage_garbled_current_fails():
    log = leakage_log(garble=("x_a_7 = ", "x_a_7 = nan"))
    with pytest.raises(ParameterError, match="x_a_7"):
        parameters.leakage_from_log(log)


def test_missing_header_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such file"):
        parameters.prepare(tmp_path, "array", str(tmp_path / "missing_header.spice"), "netlist text\n")


class Finished:
    def __init__(self, returncode, stdout, stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def test_run_fails_on_exit_status(tmp_path, monkeypatch):
    monkeypatch.setattr(parameters.subprocess, "run", lambda *args, **kwargs: Finished(1, "gain = 16.0\n"))
    with pytest.raises(ParameterError, match="exited with 1"):
        parameters.run(tmp_path, "noise", "deck\n")
    assert (tmp_path / "noise.log").read_text() == "gain = 16.0\n"


def test_run_fails_on_an_error_line(tmp_path, monkeypatch):
    log = "Error: unknown subckt: xpre topp topn outp outn preamp\ngain = 16.0\n"
    monkeypatch.setattr(parameters.subprocess, "run", lambda *args, **kwargs: Finished(0, log))
    with pytest.raises(ParameterError, match="unknown subckt"):
        parameters.run(tmp_path, "noise", "deck\n")


def test_run_fails_on_a_transient_operating_point(tmp_path, monkeypatch):
    log = "gain = 16.0\n"
    stderr = "Warning: source stepping failed\nNote: Transient op started\n"
    monkeypatch.setattr(parameters.subprocess, "run", lambda *args, **kwargs: Finished(0, log, stderr))
    with pytest.raises(ParameterError, match="source stepping failed"):
        parameters.run(tmp_path, "array", "deck\n")
