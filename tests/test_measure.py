from pathlib import Path

import numpy as np
import pytest

from jinbridge import measure
from jinbridge.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_strobe_is_read_at_its_middle():
    waves = read_wrdata(CASES / "wrdata_strobe.txt")
    times = measure.strobe_times(waves["time"], waves["v(valid)"], 1.2)
    assert times == pytest.approx([131.3e-9], abs=0.1e-9)


def test_inverted_strobe_is_not_read_as_the_same_pulse():
    waves = read_wrdata(CASES / "wrdata_strobe.txt")
    inverted = 1.2 - waves["v(valid)"]
    times = measure.strobe_times(waves["time"], inverted, 1.2)
    assert times.size == 0 or abs(times[0] - 131.3e-9) > 10e-9


def test_bus_reads_least_significant_bit_first():
    time = np.array([0.0, 1.0])
    high, low = np.full(2, 1.2), np.zeros(2)
    assert measure.bus_value(time, [high, high, low, high], 0.5, 1.2) == 11
    assert measure.bus_value(time, [high, low, high, high], 0.5, 1.2) == 13


def test_bus_bit_between_rails_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(WaveformError):
        measure.bus_value(time, [np.full(2, 0.6)], 0.5, 1.2)


def test_bus_read_outside_the_waveform_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(WaveformError):
        measure.bus_value(time, [np.zeros(2)], 2.0, 1.2)


def test_ramp_error_of_an_ideal_code_is_half_an_lsb():
    assert measure.ramp_error_lsb([511], [0.0]) == pytest.approx(0.5)
    assert measure.ramp_error_lsb([512], [0.0]) == pytest.approx(0.5)
    assert measure.ramp_error_lsb([514], [0.0]) == pytest.approx(2.5)


def test_ramp_error_follows_the_sign_of_the_input():
    vdiff = 10 * measure.LSB
    assert measure.ramp_error_lsb([521], [vdiff]) == pytest.approx(0.5)
    assert measure.ramp_error_lsb([502], [-vdiff]) == pytest.approx(0.5)
    assert measure.ramp_error_lsb([502], [vdiff]) == pytest.approx(19.5)


def test_ramp_error_is_the_worst_in_either_order():
    codes, vdiffs = [521, 3], [10 * measure.LSB, -0.9]
    assert measure.ramp_error_lsb(codes, vdiffs) == pytest.approx(3.5)
    assert measure.ramp_error_lsb(codes[::-1], vdiffs[::-1]) == pytest.approx(3.5)


def test_ramp_error_needs_matching_samples():
    with pytest.raises(WaveformError):
        measure.ramp_error_lsb([512, 513], [0.0])
    with pytest.raises(WaveformError):
        measure.ramp_error_lsb([], [])


def test_supply_power_adds_each_supply():
    time = np.linspace(0, 1e-6, 11)
    vdd, vref = np.full(11, 1.2), np.full(11, 0.9)
    drawn_vdd, drawn_vref = np.full(11, 50e-6), np.full(11, 20e-6)
    total = measure.supply_power(time, [(vdd, drawn_vdd), (vref, drawn_vref)], 0, 1e-6)
    assert total == pytest.approx(78e-6)


def test_supply_power_averages_over_the_window_only():
    time = np.array([0.0, 0.5e-6, 0.5e-6 + 1e-12, 1e-6])
    drawn = np.array([10e-6, 10e-6, 30e-6, 30e-6])
    volts = np.full(4, 1.0)
    assert measure.supply_power(time, [(volts, drawn)], 0.6e-6, 1e-6) == pytest.approx(30e-6)
    assert measure.supply_power(time, [(volts, drawn)], 0, 1e-6) == pytest.approx(20e-6, rel=1e-4)


def test_supply_power_needs_a_supply():
    with pytest.raises(WaveformError):
        measure.supply_power(np.array([0.0, 1.0]), [], 0, 1)


def test_split_trim_lets_n_lead_by_one():
    assert measure.split_trim(0) == (0, 0)
    assert measure.split_trim(1) == (0, 1)
    assert measure.split_trim(2) == (1, 1)
    assert measure.split_trim(29) == (14, 15)
    assert measure.split_trim(31) == (15, 15)
    with pytest.raises(ValueError):
        measure.split_trim(32)


def test_trim_settled_needs_every_condition():
    inside = [60, 66, 61, 70]
    assert measure.trim_settled(True, 15, 15, inside) == 1
    assert measure.trim_settled(True, 15, 16, inside) == 1
    assert measure.trim_settled(True, 15, 17, inside) == 0
    assert measure.trim_settled(True, 17, 15, inside) == 0
    assert measure.trim_settled(False, 15, 15, inside) == 0
    assert measure.trim_settled(True, None, 15, inside) == 0
    assert measure.trim_settled(True, 1, 1, inside) == 0
    assert measure.trim_settled(True, 30, 30, inside) == 0
    assert measure.trim_settled(True, 29, 29, inside) == 0
    assert measure.trim_settled(True, 28, 28, inside) == 1
    assert measure.trim_settled(True, 2, 2, inside) == 1
    assert measure.trim_settled(True, 15, 15, inside + [127]) == 0
    assert measure.trim_settled(True, 15, 15, [0] + inside) == 0


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt"])
def test_garbled_waveform_fails(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)
