import math
import re

import numpy as np
import pytest

from jinbridge import measure, model, spectrum
from jinbridge.waveform import crossings

CYCLES = 31
SAMPLES = 64
# one phase in each 64th of a cycle covers every distinct set of 64 sampling phases
PHASES = 0.05 + np.arange(8) * 2 * np.pi / SAMPLES / 8


def quantised_sine(bits, phase, samples=SAMPLES, cycles=CYCLES):
    levels = 0.9 * 10 ** (-1 / 20) * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)
    lsb = 1.8 / 2 ** bits
    return np.clip(np.floor(2 ** (bits - 1) + levels / lsb), 0, 2 ** bits - 1)


def test_ideal_ten_bits_at_minus_one_dbfs():
    values = [spectrum.sine_fit_sndr_db(quantised_sine(10, phase), CYCLES) for phase in PHASES]
    assert 60 < np.mean(values) < 62
    assert all(59 < value < 63 for value in values)


def test_half_the_bits_lose_six_db_a_bit():
    ten = np.mean([spectrum.sine_fit_sndr_db(quantised_sine(10, phase), CYCLES) for phase in PHASES])
    five = np.mean([spectrum.sine_fit_sndr_db(quantised_sine(5, phase), CYCLES) for phase in PHASES])
    assert ten - five == pytest.approx(5 * 6.02, abs=1.5)


def test_fit_ignores_offset_and_phase():
    codes = quantised_sine(10, 0.7)
    assert spectrum.sine_fit_sndr_db(codes + 37, CYCLES) == pytest.approx(spectrum.sine_fit_sndr_db(codes, CYCLES))


def test_lag_of_a_delayed_record():
    sine = spectrum.tone(0.9, SAMPLES)
    instants = np.arange(SAMPLES) * 1e-6 + 37e-6

    def codes(delay):
        return measure.ideal_codes(sine.level(1, instants - delay) - sine.level(-1, instants - delay))

    assert spectrum.lag_s(codes(5e-9), codes(0), CYCLES, sine.frequency) == pytest.approx(5e-9, abs=0.2e-9)
    assert spectrum.lag_s(codes(-3e-9), codes(0), CYCLES, sine.frequency) == pytest.approx(-3e-9, abs=0.2e-9)


@pytest.mark.parametrize("codes", [None, [], [1, 2, 3], "codes", [[1] * 64] * 2, [float("nan")] + [1.0] * 63, ["a"] * 64])
def test_missing_or_garbled_record_fails(codes):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_fit_sndr_db(codes, CYCLES)


def test_record_without_signal_or_residue_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_fit_sndr_db(np.full(SAMPLES, 512.0), CYCLES)
    exact = 100 * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_fit_sndr_db(exact, CYCLES)


@pytest.mark.parametrize("cycles", [0, 32, 40])
def test_frequency_at_or_above_nyquist_fails(cycles):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine_fit_sndr_db(quantised_sine(10, 0.3), cycles)


def test_record_lengths():
    assert spectrum.cycles_of(64) == 31
    assert spectrum.cycles_of(16) == 7
    for length in (4, 48, 63):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.cycles_of(length)


def test_sources_are_the_sine_of_the_bench():
    sine = spectrum.tone(0.9, SAMPLES)
    assert sine.frequency == pytest.approx(31 / 64 * 1e6)
    assert sine.amplitude == pytest.approx(0.9 * 10 ** (-1 / 20))
    times = np.linspace(0, 100e-6, 997)
    for sign in (1, -1):
        offset, amplitude, frequency, delay, damping, degrees = map(
            float, re.fullmatch(r"sin\((.*)\)", sine.source(sign)).group(1).split())
        assert delay == 0 and damping == 0
        ngspice = offset + amplitude * np.sin(2 * np.pi * frequency * times + math.radians(degrees))
        assert np.max(np.abs(ngspice - sine.level(sign, times))) < 1e-8


VDD = 1.2
PERIOD = 62.5e-9
RAW_WORDS = [0x0C0 - k if k % 2 else 0x040 + k for k in range(10)]
TABLE = [0.12 * (14 - code) for code in range(32)]


def synthetic_waves(conversions, sine, wrong_codes=()):
    """Calibration ending on search code 15, then conversions of the sine by an ideal quantiser,
    with the listed conversions one code high."""
    time = np.arange(0.0, (90 + 16 * conversions) * PERIOD, 0.5e-9)
    code = np.zeros_like(time, dtype=int)
    valid, cal_valid, sample_top = (np.zeros_like(time) for _ in range(3))

    def window(start, stop):
        return (time >= start * PERIOD) & (time < stop * PERIOD)

    for index, word in enumerate(RAW_WORDS):
        start = 10 + 5 * index
        code[window(start, start + 1)] = word
        cal_valid[window(start, start + 1)] = VDD
    cal_done = np.where(time >= 70 * PERIOD, VDD, 0.0)
    sample_top[window(0, 5.5)] = VDD
    inp, inn = sine.level(1, time), sine.level(-1, time)
    for index in range(conversions):
        start = 80 + 16 * index
        sample_top[window(start, start + 4.5)] = VDD
    falls = crossings(time, sample_top, VDD / 2, "fall")[1:]
    expected = measure.ideal_codes(np.interp(falls, time, inp - inn))
    for index, value in enumerate(expected):
        start = 80 + 16 * index
        code[window(start + 15, start + 16)] = value + (index in wrong_codes)
        valid[window(start + 15, start + 16)] = VDD
    waves = {"time": time, "v(valid)": valid, "v(cal_valid)": cal_valid, "v(cal_done)": cal_done,
             "v(sample_top)": sample_top, "v(inp_source)": inp, "v(inn_source)": inn}
    for bit in range(10):
        waves[f"v(code{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    for bit in range(5):
        waves[f"v(trim{bit})"] = np.full_like(time, VDD if (15 >> bit) & 1 else 0.0)
    return waves, falls


def test_figures_of_an_ideal_record():
    sine = spectrum.tone(0.9, 16)
    waves, falls = synthetic_waves(16, sine, wrong_codes=(3, 9))
    out, instants = spectrum.figures(waves, VDD, TABLE, sine, 16)
    assert out["trim_code"] == 15 and out["cycles"] == 7
    assert instants == pytest.approx(falls)
    assert out["codes_off_ideal"] == 2 and out["largest_off_ideal"] == 1
    assert out["sndr_db"] < out["ideal_sndr_db"]
    assert [out[f"code{index:02d}"] for index in range(16)][3] == measure.ideal_codes(
        sine.level(1, falls[3]) - sine.level(-1, falls[3])) + 1
    more = spectrum.model_figures(out, instants, sine, model.ideal_converter())
    assert set(more) == {"model_sndr_db", "codes_off_model", "largest_off_model", "model_lag_ns"}
    assert abs(out["lag_ns"]) < 1
    assert more["model_sndr_db"] == pytest.approx(out["ideal_sndr_db"], abs=6)


def test_sources_off_the_sine_fail():
    sine = spectrum.tone(0.9, 8)
    waves, _ = synthetic_waves(8, sine)
    waves["v(inp_source)"] = waves["v(inp_source)"] + 50e-6
    with pytest.raises(spectrum.SpectrumError):
        spectrum.figures(waves, VDD, TABLE, sine, 8)


def test_record_short_of_its_conversions_fails():
    from jinbridge import convert

    sine = spectrum.tone(0.9, 16)
    waves, _ = synthetic_waves(8, sine)
    with pytest.raises(convert.BenchError):
        spectrum.figures(waves, VDD, TABLE, sine, 16)


def test_fitted_comparison_counts_codes_off_the_fitted_sine():
    cycles = spectrum.cycles_of(64)
    phase = 2 * np.pi * cycles * np.arange(64) / 64
    level = 511.5 + 450.3 * np.sin(phase + 0.2)
    codes = np.floor(level + 0.5)
    assert spectrum.fitted_comparison(codes, cycles)["codes_off_fitted"] == 0
    codes[5] += 1
    codes[40] -= 2
    found = spectrum.fitted_comparison(codes, cycles)
    assert found["codes_off_fitted"] == 2
    assert 0 < found["farthest_off_fitted_lsb"] <= 0.5
