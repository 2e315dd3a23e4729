import math

import numpy as np
import pytest

from jinbridge import model

# unit-capacitor offsets of plates 0 to 9 in a mismatch vector
UNIT_OFFSETS = np.cumsum([0, 1, 2, 4, 8, 16, 1, 2, 4, 8, 16])


def plate_error(plate, units):
    """Unit errors that make one plate heavier by the given number of units."""
    errors = np.zeros(UNIT_OFFSETS[-1])
    start, stop = UNIT_OFFSETS[plate], UNIT_OFFSETS[plate + 1]
    errors[start:stop] = units / (stop - start)
    return errors


def test_ideal_transfer_is_the_specified_one():
    converter = model.ideal_converter()
    lsb = converter.lsb
    vdiff = (np.arange(-520, 520) + 0.37) * lsb
    codes = converter.convert(0.45 + vdiff / 2, 0.45 - vdiff / 2, 15)
    expected = np.clip(np.floor(512 + vdiff / lsb), 0, 1023)
    assert np.array_equal(codes, expected)


def test_ideal_converter_has_no_dnl():
    converter = model.ideal_converter()
    dnl, inl = model.transition_dnl_inl(model.transitions(converter, 15))
    assert np.max(np.abs(dnl)) < 0.005
    assert np.max(np.abs(inl)) < 0.005


def test_ideal_sndr_at_minus_one_dbfs():
    converter = model.ideal_converter()
    times, signal_p, signal_n, _ = model.sine_input(converter)
    codes = converter.convert(signal_p(times), signal_n(times), 15)
    assert model.sndr_db(codes, 2039) == pytest.approx(60.96, abs=0.15)


def test_sndr_falls_with_half_the_bits():
    # a factor of two in the quantization step costs 6 dB
    converter = model.ideal_converter()
    times, signal_p, signal_n, _ = model.sine_input(converter)
    codes = converter.convert(signal_p(times), signal_n(times), 15) // 2
    assert model.sndr_db(codes, 2039) == pytest.approx(60.96 - 6.02, abs=0.3)


def test_heavy_plate_shows_at_its_codes():
    # plate 8 of the P side heavier by 0.01 unit, 0.16 LSB of the differential input
    converter = model.Converter(p=model.ideal_side(mismatch=plate_error(8, 0.01)), n=model.ideal_side())
    dnl, _ = model.transition_dnl_inl(model.transitions(converter, 15))
    by_code = dict(zip(range(1, 1023), dnl))
    assert by_code[255] == pytest.approx(0.16, abs=0.02)
    assert by_code[767] == pytest.approx(0.16, abs=0.02)
    assert by_code[511] == pytest.approx(-0.16, abs=0.02)
    others = [abs(value) for code, value in by_code.items() if code not in (255, 511, 767)]
    assert max(others) < 0.02


def test_light_plate_on_the_n_side_acts_as_a_light_one_on_p():
    # the N side takes the complement of the code and enters the comparator with the other sign
    converter = model.Converter(p=model.ideal_side(), n=model.ideal_side(mismatch=plate_error(8, -0.01)))
    dnl, _ = model.transition_dnl_inl(model.transitions(converter, 15))
    assert dnl[255 - 1] == pytest.approx(-0.16, abs=0.02)
    assert dnl[511 - 1] == pytest.approx(0.16, abs=0.02)


def test_code_density_agrees_with_transitions():
    converter = model.Converter(p=model.ideal_side(mismatch=plate_error(7, 0.02)), n=model.ideal_side())
    by_transition, _ = model.transition_dnl_inl(model.transitions(converter, 15))
    by_density, _ = model.dnl_inl(model.code_density(converter, 15, points_per_lsb=64))
    assert np.max(np.abs(by_transition - by_density)) < 0.03


@pytest.mark.parametrize("bridge_error", [-1.5, 1.5])
def test_bridge_error_of_either_sign_is_trimmed(bridge_error):
    converter = model.ideal_converter(bridge_error_lsb=bridge_error)
    table = converter.search_table()
    found, _ = converter.calibrate()
    best = int(np.argmin(np.abs(table)))
    steps = np.abs(np.diff(table))
    assert abs(found - best) <= 1
    assert abs(table[found]) <= steps.max()
    # a lighter LSB array needs less trim
    assert (found < 15) == (bridge_error > 0)
    dnl, _ = model.transition_dnl_inl(model.transitions(converter, found))
    assert np.max(np.abs(dnl)) < 0.15
    untrimmed, _ = model.transition_dnl_inl(model.transitions(converter, 15))
    assert np.max(np.abs(untrimmed)) > 0.9


def test_untrimmed_bridge_error_gives_its_dnl_at_every_32_codes():
    converter = model.ideal_converter(bridge_error_lsb=0.5)
    dnl, _ = model.transition_dnl_inl(model.transitions(converter, 15))
    boundaries = [code for code in range(31, 1022, 32)]
    assert np.allclose(dnl[np.array(boundaries) - 1], 0.5, atol=0.05)


@pytest.mark.parametrize("offset", [-10e-3, 10e-3])
def test_bridge_sweep_against_offset_lands_within_a_step(offset):
    # design review, finding 1: bridge error from -2 to +2 LSB against comparator offsets of 10 mV
    for bridge_error in np.arange(-2.0, 2.01, 0.25):
        converter = model.ideal_converter(bridge_error_lsb=bridge_error)
        converter.comparator = model.Comparator(offset_v=offset)
        table = converter.search_table()
        found, raws = converter.calibrate()
        best = int(np.argmin(np.abs(table)))
        assert abs(found - best) <= 1, (bridge_error, found, best)
        assert all(0 < raw < 127 for _, raw in raws)


def test_dnl_sigma_at_midcode_matches_the_analytic_one():
    # design review, finding 5: 0.1% a unit gives 16 * 0.001 * sqrt(31) LSB a side at the midcode
    # transition, and the two sides add in power
    rng = np.random.default_rng(5)
    values = []
    for _ in range(200):
        converter = model.Converter(
            p=model.ideal_side(mismatch=rng.normal(0, 1e-3, UNIT_OFFSETS[-1])),
            n=model.ideal_side(mismatch=rng.normal(0, 1e-3, UNIT_OFFSETS[-1])),
        )
        dnl, _ = model.transition_dnl_inl(model.transitions(converter, 15, tolerance_v=2e-9))
        values.append(dnl[511 - 1])
    analytic = 16 * 1e-3 * math.sqrt(31) * math.sqrt(2)
    assert np.std(values) == pytest.approx(analytic, rel=0.15)


def test_trim_spread_with_the_sequencer_pairs():
    # design review, finding 10: 250 uV of comparator noise, the sequencer's pairs a trial
    converter = model.ideal_converter(bridge_error_lsb=0.3)
    converter.comparator = model.Comparator(noise_v=250e-6)
    table = converter.search_table()
    best = int(np.argmin(np.abs(table)))
    rng = np.random.default_rng(10)
    found = [converter.calibrate(rng)[0] for _ in range(60)]
    assert max(abs(code - best) for code in found) <= 1
    single = [converter.calibrate(rng, pairs=1)[0] for _ in range(60)]
    assert np.std(single) > np.std(found)


def test_two_code_misses_are_rarer_with_eight_pairs():
    # design review, finding 32: a balance between codes 12 and 13, next to a boundary of the search
    converter = model.ideal_converter(bridge_error_lsb=0.39)
    converter.comparator = model.Comparator(noise_v=250e-6)
    best = int(np.argmin(np.abs(converter.search_table())))
    far = {}
    for pairs in (4, 8):
        draws, _ = converter.calibrate_draws(2000, np.random.default_rng(32), pairs)
        far[pairs] = model.trim_draw_figures(draws, best)["trim_far_draws"]
    assert model.PAIRS == 8
    assert far[4] > 20
    assert 4 * far[8] < far[4]


def test_calibrations_side_by_side_match_one_at_a_time():
    converter = model.ideal_converter(bridge_error_lsb=-0.8)
    converter.comparator = model.Comparator(offset_v=2e-3, memory_v=1e-4, noise_v=250e-6)
    draws, raws = converter.calibrate_draws(1, np.random.default_rng(7))
    found, single_raws = converter.calibrate(np.random.default_rng(7))
    assert draws.tolist() == [found]
    assert [(side, int(raw[0])) for side, raw in raws] == single_raws
    assert len(single_raws) == 5 * 2 * model.PAIRS


def test_far_draws_are_counted():
    figures = model.trim_draw_figures(np.array([15, 15, 13, 17, 14, 16, 15]), 15)
    assert figures == {"trim_spread_codes": 4, "trim_off_best_codes": 2, "trim_far_draws": 2}
    assert model.trim_draw_figures(np.array([14, 16]), 15)["trim_far_draws"] == 0


def test_model_bench_prints_far_draws():
    converter = model.ideal_converter(bridge_error_lsb=0.39)
    converter.comparator = model.Comparator(noise_v=250e-6)
    figures = model.figures(converter, 3)
    assert isinstance(figures["trim_far_draws"], int)
    assert 0 <= figures["trim_far_draws"] <= model.TRIM_DRAWS
    assert (figures["trim_far_draws"] > 0) == (figures["trim_off_best_codes"] > 1)
    assert figures["trim_error_codes"] <= figures["trim_off_best_codes"]


@pytest.mark.parametrize("draws, best", [
    (np.array([], dtype=int), 15),
    (np.array([15, 32]), 15),
    (np.array([-1, 15]), 15),
    (np.array([15.0, 14.0]), 15),
    (np.array([[15, 14]]), 15),
    (np.array([15, 14]), 32),
])
def test_bad_draws_fail(draws, best):
    with pytest.raises(model.ModelError):
        model.trim_draw_figures(draws, best)


@pytest.mark.parametrize("draws, pairs", [(0, 8), (100, 0)])
def test_calibrations_of_nothing_fail(draws, pairs):
    with pytest.raises(model.ModelError):
        model.ideal_converter().calibrate_draws(draws, pairs=pairs)


def test_calibration_follows_the_sequencer_threshold():
    assert [model.search_threshold(pairs) for pairs in (1, 2, 4, 8)] == [2, 4, 7, 14]


def test_memory_is_cancelled_by_nothing_but_stays_small():
    converter = model.ideal_converter()
    converter.comparator = model.Comparator(memory_v=0.2 * converter.lsb)
    lsb = converter.lsb
    vdiff = (np.arange(-100, 100) + 0.5) * lsb
    codes = converter.convert(0.45 + vdiff / 2, 0.45 - vdiff / 2, 15)
    assert np.max(np.abs(codes - np.floor(512 + vdiff / lsb))) <= 1


def test_leakage_into_the_top_plate_moves_codes():
    converter = model.ideal_converter()
    # 1 uA into each top plate over a conversion is far more than a corner gives; it must show
    converter.top_leakage = model.Leakage(voltage=[-1.0, 2.0], current=[1e-6, 1e-6])
    lsb = converter.lsb
    vdiff = np.array([0.8, -0.8])
    codes = converter.convert(0.45 + vdiff / 2, 0.45 - vdiff / 2, 15)
    # equal currents on both sides cancel in the difference; a current below VCMT reaches the
    # plate that the first trials hold low, near full scale
    assert np.array_equal(codes, np.floor(512 + vdiff / lsb))
    converter.top_leakage = model.Leakage(voltage=[-1.0, 0.35, 2.0], current=[1e-6, 0.0, 0.0])
    moved = converter.convert(0.45 + vdiff / 2, 0.45 - vdiff / 2, 15)
    assert not np.array_equal(moved, np.floor(512 + vdiff / lsb))


def test_sampling_delay_is_the_time_constant():
    converter = model.ideal_converter()
    converter.sampler = model.Sampler(input_v=[0.0, 0.9], ron_ohm=[50.0, 50.0])
    farad = converter.p.sampled_farad()
    times = np.array([1e-6])
    slope = 1e6
    sampled_p, _ = converter.sampled(times, lambda t: slope * t, lambda t: 0 * t)
    assert sampled_p[0] == pytest.approx(slope * (times[0] - 150 * farad), rel=1e-9)
    assert farad == pytest.approx(32 * 151.6e-15, rel=0.03)


@pytest.mark.parametrize(
    "build",
    [
        lambda: model.Side(weights=np.ones((15, 14)), top_farad=5e-12),
        lambda: model.Side(weights=-np.ones((16, 14)), top_farad=5e-12),
        lambda: model.Side(weights=np.full((16, 14), np.nan), top_farad=5e-12),
        lambda: model.Side(weights=np.ones((16, 14)), top_farad=0.0),
        lambda: model.Sampler(input_v=[0.0, 0.5, 0.4], ron_ohm=[1.0, 1.0, 1.0]),
        lambda: model.Sampler(input_v=[0.0, 0.9], ron_ohm=[1.0]),
        lambda: model.Leakage(voltage=[0.0, 1.0], current=[0.0, float("nan")]),
        lambda: model.Comparator(noise_v=-1e-6),
        lambda: model.sine_input(model.ideal_converter(), samples=4096, cycles=2048),
        lambda: model.dnl_inl(np.ones(100)),
        lambda: model.split_trim(32),
    ],
)
def test_bad_parameters_fail(build):
    with pytest.raises(model.ModelError):
        build()
