import numpy as np
import pytest

from jinbridge import cal_probe, convert


def table_with(values):
    table = [0.0] * 32
    for code, value in values.items():
        table[code] = value
    return table


def test_pair_reading_has_the_sign_and_scale_of_the_error():
    assert cal_probe.pair_error_lsb(68, 69) == pytest.approx(1.25)
    assert cal_probe.pair_error_lsb(60, 58) == pytest.approx(-1.125)
    assert cal_probe.pair_error_lsb(64, 63) == pytest.approx(0.0)


def test_raw_result_outside_its_range_fails():
    with pytest.raises(ValueError):
        cal_probe.pair_error_lsb(128, 64)


def test_worst_pair_is_taken_in_either_order():
    table = table_with({cal_probe.HELD[0]: 1.0, cal_probe.HELD[1]: -1.0})
    first = [("n", 68), ("p", 67), ("p", 60), ("n", 60)]
    out = cal_probe.figures(first, table)
    assert out["held0_read_lsb"] == pytest.approx(1.0)
    assert out["held1_read_lsb"] == pytest.approx(-0.875)
    assert out["reading_error_lsb"] == pytest.approx(0.125)
    second = [("n", 64), ("p", 63), ("p", 59), ("n", 60)]
    assert cal_probe.figures(second, table)["reading_error_lsb"] == pytest.approx(1.0)


def test_wrong_number_of_results_fails():
    with pytest.raises(convert.BenchError):
        cal_probe.figures([("n", 64), ("p", 64), ("n", 64)], [0.0] * 32)


def test_pair_resolved_twice_on_one_side_fails():
    with pytest.raises(convert.BenchError):
        cal_probe.figures([("n", 64), ("n", 64), ("p", 64), ("n", 64)], [0.0] * 32)


def test_held_code_splits_over_the_sides():
    lines = convert.held_trim_lines([(0.0, 9)], 1.2)
    levels = {line.split()[1]: line.split("pwl(0 ")[1].rstrip(")") for line in lines}
    assert [levels[f"TRIMP{bit}"] for bit in range(4)] == ["0", "0", "1.2", "0"]
    assert [levels[f"TRIMN{bit}"] for bit in range(4)] == ["1.2", "0", "1.2", "0"]


def test_input_stands_still_around_every_sampling_instant():
    words = convert.ramp_pwl("p").split()
    times, values = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    levels = convert.ramp_levels()
    for instant, level in zip(convert.sample_instants(), levels):
        window = np.linspace(instant - convert.HOLD_BEFORE, instant + convert.HOLD_AFTER, 50)
        seen = np.interp(window, times, values)
        assert np.ptp(seen) == 0
        assert seen[0] == pytest.approx(convert.INPUT_COMMON + level / 2)
