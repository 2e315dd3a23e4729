from pathlib import Path

import pytest

from jinbridge import dac
from jinbridge.dac import BenchError

CASES = Path(__file__).parent / "cases"


def levels_for(errors, unit=0.027, base=0.35):
    """Top-plate levels that give the listed side errors, plate 5 moving the top plate by unit."""
    return {
        code: (base, base + error * unit / 32, base + error * unit / 32 + unit)
        for code, error in enumerate(errors)
    }


def test_side_error_is_scaled_by_the_plate_5_step():
    errors = dac.side_errors(levels_for([1.0] * 16))
    assert errors == pytest.approx([1.0] * 16)


def test_side_error_keeps_its_sign():
    errors = dac.side_errors(levels_for([-0.5] + [2.0] * 15))
    assert errors[0] == pytest.approx(-0.5)
    assert errors[1] == pytest.approx(2.0)


def test_plate_5_step_the_wrong_way_fails():
    levels = levels_for([1.0] * 16)
    before, stepped, _ = levels[3]
    levels[3] = (before, stepped, stepped - 0.027)
    with pytest.raises(BenchError):
        dac.side_errors(levels)


def test_missing_side_code_fails():
    levels = levels_for([1.0] * 16)
    del levels[15]
    with pytest.raises(BenchError):
        dac.side_errors(levels)


def test_search_code_splits_between_the_sides():
    assert dac.split_trim(0) == (0, 0)
    assert dac.split_trim(1) == (0, 1)
    assert dac.split_trim(2) == (1, 1)
    assert dac.split_trim(31) == (15, 15)
    with pytest.raises(ValueError):
        dac.split_trim(32)


def test_search_table_takes_the_mean_of_the_two_sides():
    p_errors = [float(code) for code in range(16)]
    n_errors = [100.0 + code for code in range(16)]
    table = dac.search_table(p_errors, n_errors)
    assert table[0] == pytest.approx(50.0)
    assert table[1] == pytest.approx(50.5)
    assert table[2] == pytest.approx(51.0)
    assert table[30] == pytest.approx(65.0)
    assert table[31] == pytest.approx(65.0)


def test_short_side_table_fails():
    with pytest.raises(BenchError):
        dac.search_table([0.0] * 15, [0.0] * 16)


def falling_table(big_step_at):
    table = [2.5 - 0.15 * code for code in range(32)]
    for code in range(big_step_at + 1, 32):
        table[code] -= 0.1
    return table


@pytest.mark.parametrize("big_step_at", [2, 27])
def test_largest_step_is_found_early_or_late(big_step_at):
    figures = dac.table_figures(falling_table(big_step_at))
    assert figures["step_max_lsb"] == pytest.approx(0.25)


def test_reaches_come_from_the_ends():
    table = falling_table(40)
    figures = dac.table_figures(table)
    assert figures["reach_light_lsb"] == pytest.approx(2.5)
    assert figures["reach_heavy_lsb"] == pytest.approx(-(2.5 - 0.15 * 31))
    assert figures["span_lsb"] == pytest.approx(0.15 * 31)


def test_table_the_wrong_way_round_gives_negative_reaches():
    figures = dac.table_figures(falling_table(40)[::-1])
    assert figures["reach_light_lsb"] < 0
    assert figures["reach_heavy_lsb"] < 0


def test_best_code_is_the_smallest_magnitude():
    table = [1.0] * 32
    table[9] = -0.2
    table[20] = 0.3
    assert dac.best_of(table) == 9
    table[9], table[20] = 0.3, -0.2
    assert dac.best_of(table) == 20


def test_best_code_tie_goes_to_the_lower_code():
    table = [1.0] * 32
    table[12] = 0.1
    table[13] = -0.1
    assert dac.best_of(table) == 12
    assert dac.best_of(table[::-1]) == 18


def test_table_with_nan_fails():
    table = falling_table(40)
    table[5] = float("nan")
    with pytest.raises(BenchError):
        dac.table_figures(table)


def test_typical_run_reads_back():
    values = dac.parse_values((CASES / "dac_meas_typ.log").read_text())
    p_errors = dac.side_errors(dac.levels_from(values, "p"))
    n_errors = dac.side_errors(dac.levels_from(values, "n"))
    assert p_errors[0] == pytest.approx(2.6364, abs=1e-3)
    assert p_errors[15] == pytest.approx(-2.1739, abs=1e-3)
    figures = dac.table_figures(dac.search_table(p_errors, n_errors))
    assert figures["best_code"] == 15
    assert figures["step_max_lsb"] == pytest.approx(0.1828, abs=1e-3)


def test_garbled_value_fails():
    values = dac.parse_values((CASES / "dac_meas_garbled.log").read_text())
    with pytest.raises(BenchError):
        dac.levels_from(values, "p")


def test_missing_value_fails():
    values = dac.parse_values((CASES / "dac_meas_missing.log").read_text())
    dac.levels_from(values, "p")
    with pytest.raises(BenchError):
        dac.levels_from(values, "n")


def test_value_printed_twice_fails():
    with pytest.raises(BenchError):
        dac.parse_values("p_before_00 = 0.35\np_before_00 = 0.36\n")


def test_missing_header_file_fails(tmp_path):
    with pytest.raises(BenchError):
        dac.include_line(str(tmp_path / "nothing.spice"), tmp_path, "header")


def test_header_text_is_written_out(tmp_path):
    line = dac.include_line(".param vdd=1.2\n", tmp_path, "header")
    assert line == f".include {tmp_path / 'header.spice'}"
    assert (tmp_path / "header.spice").read_text() == ".param vdd=1.2\n"


def test_pwl_edges_follow_the_changes():
    text = dac.pwl([(0, True), (10e-9, False), (20e-9, False), (30e-9, True)])
    assert text == (
        "pwl(0 {vdd} 1.000000e-08 {vdd} 1.010000e-08 0 3.000000e-08 0 3.010000e-08 {vdd})"
    )


def test_deck_measures_every_level():
    text = dac.deck(".include header", ".include netlist")
    for side in "pn":
        for code in range(16):
            for label in ("before", "stepped", "returned"):
                assert f".meas tran {side}_{label}_{code:02d} find v(top{side})" in text


def test_operating_point_found_by_source_stepping_is_no_failure():
    log = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "Warning: Dynamic gmin stepping failed",
        "Note: Starting true gmin stepping",
        "Warning: True gmin stepping failed",
        "Note: Starting source stepping",
        "Note: Source stepping completed",
    ])
    assert dac.log_problem(log) is None


def test_operating_point_that_falls_back_to_a_transient_one_fails():
    log = "\n".join([
        "Warning: True gmin stepping failed",
        "Note: Starting source stepping",
        "Warning: source stepping failed",
        "Note: Transient op started",
    ])
    assert "source stepping failed" in dac.log_problem(log)


def test_error_line_fails():
    assert dac.log_problem("Error: no such vector as v(topp)").startswith("Error")


def test_deck_takes_every_supply_and_logic_level_from_the_header():
    import re

    text = dac.deck(".include h.spice", ".include n.spice")
    assert re.findall(r"^vvdd\S* \S+ 0 (\S+)$", text, re.MULTILINE) == ["{vdd}", "{vdd}"]
    levels = set(re.findall(r"pwl\(([^)]*)\)", text)[0].split()[1::2])
    assert levels == {"0", "{vdd}"}
    assert not re.search(r"\b1\.(08|2|32)\b", text)
