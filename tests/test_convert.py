import re
from pathlib import Path

import numpy as np
import pytest

from jinbridge import convert
from jinbridge.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent


def wrapper_bits():
    """Bit of the cosimulated wrapper's vectors -> net name, read from its port map."""
    text = (ROOT / "rtl" / "jinbridge_cosim.sv").read_text()
    bits = {}
    for name, vector, high, low in re.findall(r"\.(\w+)\s*\((in|out)\[(\d+)(?::(\d+))?\]\)", text):
        high = int(high)
        if low == "":
            bits[(vector, high)] = name.lower()
        else:
            for k in range(int(low), high + 1):
                bits[(vector, k)] = f"{name.lower()}{k - int(low)}"
    return bits


def deck_bits():
    """Bit of the vectors in the convert deck -> the analog net it reaches."""
    text = convert.deck("h.spice", "n.spice", "/root", "s.so", 1.2, 0.9, 1e-6, ["v(valid)"])
    ports = {}
    for name in ("aclk", "asar", "aout"):
        line = re.search(rf"^{name} \[([^\]]*)\] \[([^\]]*)\]", text, re.MULTILINE)
        ports[name] = (line.group(1).split(), line.group(2).split())
    to_digital = dict(zip(ports["aclk"][1], ports["aclk"][0]))
    to_analog = dict(zip(*ports["aout"]))
    bits = {}
    for vector, nets, names in (("in", ports["asar"][0], to_digital), ("out", ports["asar"][1], to_analog)):
        for position, net in enumerate(nets):
            bits[(vector, len(nets) - 1 - position)] = names[net].lower()
    return bits


def test_deck_wires_each_wrapper_bit_to_its_own_net():
    expected = wrapper_bits()
    assert len(expected) == 3 + 57
    assert deck_bits() == expected


VDD = 1.2
PERIOD = convert.PERIOD
# N side first, as the sequencer resolves them; bit 7 marks the P side
RAW_WORDS = [0x0C0 - k if k % 2 else 0x040 + k for k in range(10)]
RAMP_CODES = [3, 200, 400, 600, 800, 1020]


def synthetic_waves(cal_words=RAW_WORDS, decoys=True):
    """A calibration that leaves cal_words on CAL_VALID and six ramp codes on VALID. Decoy VALID
    strobes carry code 1023 during calibration."""
    time = np.arange(0.0, 200 * PERIOD, 1e-9)
    code = np.zeros_like(time, dtype=int)
    valid = np.zeros_like(time)
    cal_valid = np.zeros_like(time)
    sample_top = np.zeros_like(time)

    def window(start, stop):
        return (time >= start * PERIOD) & (time < stop * PERIOD)

    for index, word in enumerate(cal_words):
        start = 10 + 5 * index
        code[window(start, start + 1)] = word
        cal_valid[window(start, start + 1)] = VDD
        if decoys:
            code[window(start + 2, start + 3)] = 1023
            valid[window(start + 2, start + 3)] = VDD
    cal_done = np.where(time >= 70 * PERIOD, VDD, 0.0)
    sample_top[window(0, 5.5)] = VDD
    vdiff = np.zeros_like(time)
    for index, value in enumerate(RAMP_CODES):
        start = 80 + 16 * index
        sample_top[window(start, start + 4.5)] = VDD
        vdiff[window(start, start + 16)] = (value - 511.5) * 1.8 / 1024
        code[window(start + 15, start + 16)] = value
        valid[window(start + 15, start + 16)] = VDD

    waves = {"time": time, "v(valid)": valid, "v(cal_valid)": cal_valid, "v(cal_done)": cal_done,
             "v(sample_top)": sample_top, "v(inp_source)": 0.45 + vdiff / 2, "v(inn_source)": 0.45 - vdiff / 2,
             "v(vref_source)": np.full_like(time, 0.9)}
    for bit in range(10):
        waves[f"v(code{bit})"] = np.where((code >> bit) & 1, VDD, 0.0)
    for bit in range(5):
        waves[f"v(trim{bit})"] = np.full_like(time, VDD if (15 >> bit) & 1 else 0.0)
    for name in ("i(vvdd)", "i(vvddb)", "i(vvref)"):
        waves[name] = np.full_like(time, -10e-6)
    for name in convert.PLATES:
        waves[name] = np.full_like(time, 0.3)
    # vcmt dips through the first calibration conversion and is back by the first conversion
    waves[convert.VCMT] = np.where(time < 10 * PERIOD, 0.25, 0.38)

    # bit trials in periods 20 to 24: plate 9 of each side steps 0.9 V at each rising edge and
    # settles with a 1 ns time constant, while the equalizer lets go 6 ns into the reset phase
    latch_set = np.zeros_like(time)
    release = np.zeros_like(time)
    for name in convert.BOTTOM_PLATES:
        waves[name] = np.zeros_like(time)
    for period in range(20, 25):
        edge = period * PERIOD
        latch_set[(time >= edge + PERIOD / 2) & (time < edge + PERIOD)] = VDD
        release[(time >= edge - PERIOD / 2) & (time < edge + 6e-9)] = VDD
        after = time >= edge
        rising = 0.9 * (1 - np.exp(-(time[after] - edge) / 1e-9))
        waves["v(xadc.bp9)"][after] = rising if period % 2 else 0.9 - rising
        waves["v(xadc.bn9)"][after] = 0.9 - waves["v(xadc.bp9)"][after]
    waves["v(latch_set)"] = latch_set
    waves[convert.RELEASE] = release
    return waves


# a dac table whose best code is 14, with 0.12 LSB left at code 15
TABLE = [0.12 * (14 - code) for code in range(32)]


def test_raw_results_come_on_their_own_strobe():
    out = convert.figures(synthetic_waves(), VDD, 0.9, TABLE)
    raw = [out[f"cal_trial{k // 2}_{'p' if word & 0x80 else 'n'}res0"] for k, word in enumerate(RAW_WORDS)]
    assert raw == [word & 0x7F for word in RAW_WORDS]
    assert out["cal_trial0_nres0"] == 0x40 and out["cal_trial0_pres0"] == 0x3F
    assert [out[f"code{k}"] for k in range(6)] == RAMP_CODES
    assert out["ramp_error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert out["trim_code"] == 15
    assert out["trim_best"] == 14
    assert out["boundary_error_lsb"] == pytest.approx(0.12)


def test_vcmt_read_at_every_top_plate_release_up_to_the_first_conversion():
    out = convert.figures(synthetic_waves(), VDD, 0.9, TABLE)
    assert out["vcmt_release_first_v"] == pytest.approx(0.25)
    assert out["vcmt_release_cal_min_v"] == pytest.approx(0.25)
    assert out["vcmt_release_conversion_v"] == pytest.approx(0.38)
    assert out["vcmt_release_min_v"] == pytest.approx(0.25)
    assert out["vcmt_release_max_v"] == pytest.approx(0.38)


def test_release_margin_counts_from_the_settled_bottom_plates():
    out = convert.figures(synthetic_waves(), VDD, 0.9, TABLE)
    # 0.9 V settles to 0.35 mV after ln(0.9 V / 0.35 mV) = 7.85 time constants, and the
    # release at 6 ns reads half a ns early on waves sampled every ns
    assert out["release_trials"] == 5
    assert out["release_delay_min_ns"] == pytest.approx(5.5, abs=0.3)
    assert out["release_margin_ns"] == pytest.approx(5.5 - 7.85, abs=0.2)


def test_early_release_gives_a_negative_margin():
    waves = synthetic_waves()
    time = waves["time"]
    waves[convert.RELEASE] = np.where((time % PERIOD) < 2e-9, VDD, 0.0) * (waves["v(latch_set)"] == 0) \
        + np.where((time % PERIOD) >= PERIOD / 2, VDD, 0.0)
    out = convert.figures(waves, VDD, 0.9, TABLE)
    assert out["release_margin_ns"] == pytest.approx(1.5 - 7.85, abs=0.2)


def test_late_release_counts_from_the_last_excursion_before_it():
    waves = synthetic_waves()
    time = waves["time"]
    release = np.zeros_like(time)
    bump = np.zeros_like(time)
    for period in range(20, 25):
        edge = period * PERIOD
        release[(time >= edge - PERIOD / 2) & (time < edge + 12e-9)] = VDD
        # a reference bump after the release
        bump[(time >= edge + 20e-9) & (time < edge + 22e-9)] = 1e-3
    waves[convert.RELEASE] = release
    waves["v(xadc.bp9)"] = waves["v(xadc.bp9)"] + bump
    out = convert.figures(waves, VDD, 0.9, TABLE)
    assert out["release_margin_ns"] == pytest.approx(11.5 - 7.85, abs=0.2)
    assert out["release_plate_error_mv"] < convert.SETTLED_V * 1e3


def test_trial_without_a_release_fails():
    waves = synthetic_waves()
    waves[convert.RELEASE] = np.zeros_like(waves["time"])
    with pytest.raises(convert.BenchError):
        convert.figures(waves, VDD, 0.9, TABLE)


def test_missing_vcmt_fails():
    waves = synthetic_waves()
    del waves[convert.VCMT]
    with pytest.raises(WaveformError):
        convert.figures(waves, VDD, 0.9, TABLE)


def test_raw_results_short_of_a_calibration_fail():
    with pytest.raises(convert.BenchError):
        convert.figures(synthetic_waves(RAW_WORDS[:9]), VDD, 0.9, TABLE)


def test_missing_calibration_strobe_fails():
    waves = synthetic_waves()
    del waves["v(cal_valid)"]
    with pytest.raises(WaveformError):
        convert.figures(waves, VDD, 0.9, TABLE)


def test_input_moving_at_a_sampling_instant_fails():
    waves = synthetic_waves()
    time = waves["time"]
    moving = (time > 83 * PERIOD) & (time < 86 * PERIOD)
    waves["v(inp_source)"] = np.where(moving, waves["v(inp_source)"] + 1e-3 * (time / PERIOD - 83), waves["v(inp_source)"])
    with pytest.raises(convert.BenchError):
        convert.figures(waves, VDD, 0.9, TABLE)


def test_ramp_levels_sit_a_quarter_lsb_from_boundary_transitions():
    from jinbridge import measure

    levels = np.array(convert.ramp_levels())
    assert levels.size == convert.RAMP_POINTS == 6
    assert np.all(np.diff(levels) > 0)
    transitions = (np.array([32, 256, 384, 512, 768, 992]) - 512) * measure.LSB
    offsets = (levels - transitions) / measure.LSB
    assert offsets == pytest.approx([-0.25, 0.25, -0.25, 0.25, -0.25, 0.25], abs=1e-9)
    assert levels[0] < -0.8 and levels[-1] > 0.8


def test_ideal_quantiser_reads_a_quarter_lsb_on_the_ramp():
    from jinbridge import measure

    levels = np.array(convert.ramp_levels())
    codes = np.floor(512 + levels / measure.LSB)
    assert list(codes) == [31, 256, 383, 512, 767, 992]
    assert measure.ramp_error_lsb(codes, levels) == pytest.approx(0.25, abs=1e-9)


def test_ramp_source_holds_each_level_to_a_nanovolt():
    words = convert.ramp_pwl("p").split()
    times, values = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
    for instant, level in zip(convert.sample_instants(), convert.ramp_levels()):
        assert np.interp(instant, times, values) == pytest.approx(convert.INPUT_COMMON + level / 2, abs=1e-9)


def test_agreement_with_the_model():
    from jinbridge import model

    converter = model.ideal_converter()
    lsb = converter.lsb
    results = {"trim_code": 15}
    for index, vdiff in enumerate(convert.ramp_levels()):
        results[f"vinp{index}_v"] = 0.45 + vdiff / 2
        results[f"vinn{index}_v"] = 0.45 - vdiff / 2
        results[f"code{index}"] = int(np.floor(512 + vdiff / lsb))
    assert convert.agreement(results, converter)[0] == 0
    results["code3"] += 2
    results["code0"] -= 1
    worst, predicted = convert.agreement(results, converter)
    assert worst == 2
    assert predicted[3] == results["code3"] - 2


def test_agreement_needs_every_level():
    from jinbridge import model

    results = {"trim_code": 15, "code0": 28}
    with pytest.raises(KeyError):
        convert.agreement(results, model.ideal_converter())


def test_deck_follows_the_supply_it_is_given():
    text = convert.deck("h.spice", "n.spice", "/root", "s.so", 1.08, 0.9, 1e-6, ["v(valid)"])
    supplies = re.findall(r"^vvdd\S* \S+ 0 pwl\(.* (\S+)\)$", text, re.MULTILINE)
    assert supplies == ["1.08", "1.08"]
    assert "out_high=1.08" in text and "in_low=0.54" in text
    assert re.search(r"^vclk clk 0 pulse\(0 1\.08 ", text, re.MULTILINE)
