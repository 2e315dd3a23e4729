"""The convert bench: the whole converter on transistors with the sequencer, from power-up to a six-conversion ramp."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from jinbridge import dac, measure, model, parameters
from jinbridge.waveform import WaveformError, crossings, extremes, need, read_wrdata

PERIOD = 62.5e-9
# Each ramp level sits a quarter LSB below or above the transition into a 32-code boundary,
# alternately, so an error-free converter reads 0.25 LSB and a quarter LSB of error there moves a code.
RAMP_BOUNDARIES = (1, 8, 12, 16, 24, 31)
RAMP_POINTS = len(RAMP_BOUNDARIES)
RAMP_OFFSET_LSB = 0.25
INPUT_COMMON = 0.45
SUPPLY_START, SUPPLY_RISE = 50e-9, 500e-9
RESET_RELEASE = 1.0e-6
CLOCK_START = 100e-9
# the input stands still from two and a half periods before SAMPLE_TOP falls until a period after,
# past the input gates opening, and moves to its next level while the conversion runs
MOVE_START = 2 * PERIOD
MOVE_STOP = 10 * PERIOD
HOLD_BEFORE = 2.5 * PERIOD
HOLD_AFTER = PERIOD
# largest time step; the solver's error control takes smaller steps through every edge
MAX_STEP = "1n"

# cycles of the sequencer from the first rising edge with RST_N high to period 0 of the
# first conversion: two synchroniser edges, the bias wait, one pair a calibration trial and
# the settling periods before CAL_DONE
SYNC_CYCLES = 2
BIAS_WAIT = 32
CAL_TRIALS = 5
CAL_CONVERSION = 13
PAIRS = 1
CAL_SETTLE = 32
FIRST_CONVERSION_CYCLES = SYNC_CYCLES + BIAS_WAIT + CAL_TRIALS * PAIRS * 2 * CAL_CONVERSION + CAL_SETTLE

OUTPUTS = (
    ["SAMPLE", "SAMPLE_TOP", "LATCH_SET"]
    + [f"DAC_P{i}" for i in range(14)]
    + [f"DAC_N{i}" for i in range(14)]
    + [f"TRIMP{i}" for i in range(4)]
    + [f"TRIMN{i}" for i in range(4)]
    + [f"code{i}" for i in range(10)]
    + ["valid", "cal_done"]
    + [f"trim{i}" for i in range(5)]
    + ["cal_valid"]
)

TOP_PORTS = (
    ["VINP", "VINN", "VREF", "VDD", "VDDB", "0", "SAMPLE", "SAMPLE_TOP", "LATCH_SET"]
    + [f"DAC_P{i}" for i in range(14)]
    + [f"DAC_N{i}" for i in range(14)]
    + [f"TRIMP{i}" for i in range(4)]
    + [f"TRIMN{i}" for i in range(4)]
    + ["DECISION"]
)

PLATES = ["v(xadc.topp)", "v(xadc.topn)", "v(xadc.xp)", "v(xadc.xn)"]
VCMT = "v(xadc.vcmt)"
# high while the preamplifier's outputs and fold nodes are equalized
RELEASE = "v(xadc.xpreamp.switch)"
BOTTOM_PLATES = [f"v(xadc.{side}{index})" for side in ("bp", "bn") for index in range(14)]
# A bottom plate counts as settled within this of its level at the set edge: a tenth of an LSB of
# TOPP - TOPN, for plate 9, which moves its top plate by about half of its own step.
SETTLED_V = 0.1 * measure.LSB / 0.5

# what calibration and the conversions are read from
SEQUENCE_WAVES = (
    [f"v({name})" for name in ("sample_top", "valid", "cal_valid", "cal_done", "inp_source", "inn_source")]
    + [f"v(code{i})" for i in range(10)]
    + [f"v(trim{i})" for i in range(5)]
)


class BenchError(RuntimeError):
    pass


ERRORS = (BenchError, dac.BenchError, WaveformError, OSError, KeyError, ValueError, model.ModelError,
          parameters.ParameterError)


def rising_edge(cycle):
    """Time of the clock's rising edge number cycle (0 is the first after CLOCK_START)."""
    return CLOCK_START + 0.25e-9 + cycle * PERIOD


def first_release_cycle():
    return int(np.ceil((RESET_RELEASE - CLOCK_START) / PERIOD))


def sample_instants(count=RAMP_POINTS):
    """Predicted falling edges of SAMPLE_TOP in the first conversions after calibration (period 4, falling edge)."""
    start = first_release_cycle() + FIRST_CONVERSION_CYCLES
    return [rising_edge(start + 16 * k + 4) + PERIOD / 2 for k in range(count)]


def ramp_levels():
    """Differential input of each ramp conversion, rising across the full scale."""
    levels = []
    for index, boundary in enumerate(RAMP_BOUNDARIES):
        side = 1 if index % 2 else -1
        transition = 32 * boundary - measure.MIDCODE
        levels.append((transition + side * RAMP_OFFSET_LSB) * measure.LSB)
    return levels


def ramp_pwl(side):
    """Input source of one side: a staircase whose level stands still from HOLD_BEFORE ahead of each
    sampling instant until HOLD_AFTER past it, and moves between levels while the input gates are off."""
    instants = sample_instants()
    levels = ramp_levels()
    points = [(0.0, levels[0])]
    for k in range(1, RAMP_POINTS):
        points.append((instants[k - 1] + MOVE_START, levels[k - 1]))
        points.append((instants[k - 1] + MOVE_STOP, levels[k]))
    points.append((instants[-1] + 2e-6, levels[-1]))
    sign = 1 if side == "p" else -1
    return " ".join(f"{t:.6e} {INPUT_COMMON + sign * v / 2:.9f}" for t, v in points)


def trim_pwl(changes, vdd):
    """PWL text of a logic line from its (time, level) changes, with the bridges' 0.1 ns edges."""
    level = changes[0][1]
    parts = [f"0 {vdd if level else 0}"]
    for when, high in changes[1:]:
        if high == level:
            continue
        parts.append(f"{when:.6e} {vdd if level else 0} {when + 0.1e-9:.6e} {vdd if high else 0}")
        level = high
    return "pwl(" + " ".join(parts) + ")"


def held_trim_lines(schedule, vdd):
    """Sources for TRIMP and TRIMN that hold side codes of the search code from the given times.

    schedule lists (time, search code); the sequencer's own trim outputs are then left unconnected.
    """
    lines = []
    sides = [(when, measure.split_trim(code)) for when, code in schedule]
    for index, label in enumerate(("P", "N")):
        for bit in range(4):
            changes = [(when, bool(codes[index] >> bit & 1)) for when, codes in sides]
            lines.append(f"vtrim{label.lower()}{bit} TRIM{label}{bit} 0 {trim_pwl(changes, vdd)}")
    return lines


def deck(header, netlist, root, cosim, vdd, vref, stop, waves, held_trim=None, inputs=None, title="jinbridge convert"):
    """The whole converter with the sequencer. inputs are the values of the P and N input sources,
    the ramp unless given."""
    if inputs is None:
        inputs = (f"pwl({ramp_pwl('p')})", f"pwl({ramp_pwl('n')})")
    # d_cosim takes a vector's first listed port as its highest bit
    sequencer_out = " ".join(f"o{i}" for i in reversed(range(len(OUTPUTS))))
    bridge_out = " ".join(f"o{i}" for i in range(len(OUTPUTS)))
    analog = list(OUTPUTS)
    trim_sources = ""
    if held_trim is not None:
        analog = [f"seq_{name}" if name.startswith("TRIM") else name for name in analog]
        trim_sources = "\n* trim held by the bench\n" + "\n".join(held_trim_lines(held_trim, vdd)) + "\n"
    analog_out = " ".join(analog)
    top = " ".join(TOP_PORTS)
    saved = " ".join(waves)
    clock_high = PERIOD / 2 - 0.5e-9
    return f"""{title}
.include {header}
.include {netlist}
.include {root}/cells/jinbridge.spice

* supplies and reference
vvdd VDD 0 pwl(0 0 {SUPPLY_START} 0 {SUPPLY_START + SUPPLY_RISE} {vdd})
vvddb VDDB 0 pwl(0 0 {SUPPLY_START} 0 {SUPPLY_START + SUPPLY_RISE} {vdd})
vvref vref_source 0 pwl(0 0 {SUPPLY_START} 0 {SUPPLY_START + SUPPLY_RISE} {vref})
rvref vref_source VREF 50

* inputs
vinp inp_source 0 {inputs[0]}
vinn inn_source 0 {inputs[1]}
rinp inp_source VINP 100
rinn inn_source VINN 100
{trim_sources}
* clock and reset
vclk clk 0 pulse(0 {vdd} {CLOCK_START} 0.5n 0.5n {clock_high} {PERIOD})
vrst rst_n 0 pwl(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 0.5e-9} {vdd})

* sequencer
aclk [clk rst_n DECISION] [d_clk d_rst d_decision] to_logic
asar [d_decision d_rst d_clk] [{sequencer_out}] sar
aout [{bridge_out}] [{analog_out}] to_analog
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=0.1n fall_delay=0.1n)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.1n t_fall=0.1n input_load=1e-15)
.model sar d_cosim(simulation="{cosim}")

xadc {top} jinbridge

.control
set num_threads=1
* ngspice lowers trtol to 1 whenever an A device is present; 7 is its default for analog decks
set xtrtol=7
set wr_singlescale
set wr_vecnames
save {saved}
tran {MAX_STEP} {stop:.6e}
wrdata waves.txt {saved}
quit 0
.endc
.end
"""


def simulate(workdir, text, name="convert"):
    (workdir / f"{name}.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=workdir, capture_output=True, text=True, check=False
    )
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {workdir / f'{name}.log'}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "singular matrix" in lowered:
            raise BenchError(f"ngspice: {line.strip()}")
    return read_wrdata(workdir / "waves.txt")


def calibration(waves, vdd, table):
    """Figures of the calibration, and the time that CAL_DONE rose, or None where it never did."""
    time = waves["time"]
    code_bits = need(waves, *[f"v(code{i})" for i in range(10)])
    trim_bits = need(waves, *[f"v(trim{i})" for i in range(5)])
    cal_valid, cal_done = need(waves, "v(cal_valid)", "v(cal_done)")
    out = {}

    cal_rises = crossings(time, cal_done, vdd / 2, "rise")
    cal_end = cal_rises[0] if cal_rises.size else np.inf
    cal_strobes = measure.strobe_times(time, cal_valid, vdd)
    raw = []
    for when in cal_strobes[cal_strobes < cal_end]:
        word = measure.bus_value(time, code_bits, when, vdd)
        raw.append(("p" if word & 0x80 else "n", word & 0x7F))
    expected = CAL_TRIALS * PAIRS * 2
    if cal_rises.size and len(raw) != expected:
        raise BenchError(f"{len(raw)} calibration results before CAL_DONE, {expected} expected")
    for index, (side, value) in enumerate(raw):
        out[f"cal_trial{index // (2 * PAIRS)}_{side}res{index % (2 * PAIRS) // 2}"] = value
    out["raw_at_end"] = sum(value in measure.RAW_RANGE for _, value in raw)
    code = measure.bus_value(time, trim_bits, time[-1], vdd) if cal_rises.size else None
    out["cal_done"] = int(cal_rises.size > 0)
    out["trim_code"] = -1 if code is None else code
    best_code = dac.best_of(table)
    out["trim_best"] = best_code
    out["trim_settled"] = measure.trim_settled(cal_rises.size > 0, code, best_code, [v for _, v in raw])
    if not cal_rises.size:
        return out, None
    out["boundary_error_lsb"] = abs(table[code])
    return out, float(cal_end)


def conversions(waves, vdd, after, count):
    """Falling edges of SAMPLE_TOP and codes of the first count conversions that start after a time."""
    time = waves["time"]
    code_bits = need(waves, *[f"v(code{i})" for i in range(10)])
    valid, sample_top = need(waves, "v(valid)", "v(sample_top)")
    falls = crossings(time, sample_top, vdd / 2, "fall")
    falls = falls[falls > after][:count]
    strobes = measure.strobe_times(time, valid, vdd)
    done = strobes[strobes > after][:count]
    if falls.size < count or done.size < count:
        raise BenchError(f"{done.size} conversions finished after calibration, {count} expected")
    return falls, [measure.bus_value(time, code_bits, when, vdd) for when in done]


def figures(waves, vdd, vref, table):
    time = waves["time"]
    out, cal_end = calibration(waves, vdd, table)
    if cal_end is None:
        return out

    # bias current as calibration starts
    (sample_top,) = need(waves, "v(sample_top)")
    first_fall = crossings(time, sample_top, vdd / 2, "fall")
    if not first_fall.size:
        raise BenchError("SAMPLE_TOP never fell")
    cal_start = first_fall[0] - 4.5 * PERIOD
    (ibias,) = need(waves, "i(vvddb)")
    out["bias_ua_at_cal"] = -float(np.interp(cal_start, time, ibias)) * 1e6

    # ramp
    falls, codes = conversions(waves, vdd, cal_end, RAMP_POINTS)
    inp, inn = need(waves, "v(inp_source)", "v(inn_source)")
    vdiffs = []
    for k in range(RAMP_POINTS):
        low, high = extremes(time, inp - inn, falls[k] - HOLD_BEFORE, falls[k] + HOLD_AFTER)
        if high - low > 1e-6:
            raise BenchError(f"the input moved by {(high - low) * 1e3:.3f} mV around sampling instant {k}")
        vdiffs.append(float(np.interp(falls[k], time, inp - inn)))
        out[f"vinp{k}_v"] = float(np.interp(falls[k], time, inp))
        out[f"vinn{k}_v"] = float(np.interp(falls[k], time, inn))
        out[f"code{k}"] = codes[k]
        out[f"vdiff{k}_mv"] = vdiffs[-1] * 1e3
    out["ramp_error_lsb"] = measure.ramp_error_lsb(codes, vdiffs)

    # power over the six conversions
    start = falls[0] - 4.5 * PERIOD
    stop = start + RAMP_POINTS * 16 * PERIOD
    ivdd, ivddb, iref, vref_node = need(waves, "i(vvdd)", "i(vvddb)", "i(vvref)", "v(vref_source)")
    supply = np.full_like(time, vdd)
    sources = {"vdd": (supply, -ivdd), "vddb": (supply, -ivddb), "vref": (vref_node, -iref)}
    out["power_uw"] = 1e6 * measure.supply_power(time, list(sources.values()), start, stop)
    for name, source in sources.items():
        out[f"power_{name}_uw"] = 1e6 * measure.supply_power(time, [source], start, stop)

    # plate extremes from the start of calibration
    lows, highs = {}, {}
    for name in PLATES:
        (value,) = need(waves, name)
        label = name[len("v(xadc."):-1]
        lows[label], highs[label] = extremes(time, value, cal_start, time[-1])
        out[f"{label}_min_v"] = lows[label]
        out[f"{label}_max_v"] = highs[label]
    out["plate_low_v"] = min(lows.values())
    out["top_headroom_v"] = vdd - max(highs["topp"], highs["topn"])

    out.update(vcmt_at_releases(waves, vdd, falls[0]))
    out.update(release_settling(waves, vdd, cal_start))
    return out


def release_settling(waves, vdd, start):
    """How long after the DAC settles the preamplifier's equalizer lets go, in every bit trial from
    start on, with the earliest and latest release after the rising edge. A bottom plate has
    settled once it stays within SETTLED_V of its level at the set edge up to the release; a plate
    outside that band at the release gives a negative margin, the time it still takes to enter it.
    A trial is a set edge whose reset phase had the top-plate reset gates off. The top plates
    themselves are not used, because the preamplifier's input pair couples its own fold nodes onto
    them for the whole reset phase, and the plates are read up to the release only, because the
    release's own switching and the reference's ripple move them by a few tenths of a mV later."""
    time = waves["time"]
    latch_set, sample_top, release = need(waves, "v(latch_set)", "v(sample_top)", RELEASE)
    plates = need(waves, *BOTTOM_PLATES)
    sets = crossings(time, latch_set, vdd / 2, "rise")
    sets = sets[sets > start]
    releases = crossings(time, release, vdd / 2, "fall")
    margins, delays, errors = [], [], []
    for set_edge in sets:
        reset_start = set_edge - PERIOD / 2
        if extremes(time, sample_top, reset_start, set_edge)[1] > vdd / 2:
            continue
        inside = releases[(releases > reset_start) & (releases < set_edge)]
        if inside.size != 1:
            raise BenchError(f"{inside.size} equalizer releases in the reset phase before the set edge at {set_edge * 1e9:.1f} ns")
        let_go = inside[0]
        for plate in plates:
            final = float(np.interp(set_edge, time, plate))
            error = abs(float(np.interp(let_go, time, plate)) - final)
            errors.append(error)
            if error > SETTLED_V:
                after = (time > let_go) & (time < set_edge)
                within = np.flatnonzero(np.abs(plate[after] - final) <= SETTLED_V)
                if not within.size:
                    raise BenchError(f"a bottom plate never settled before the set edge at {set_edge * 1e9:.1f} ns")
                margins.append(let_go - time[after][within[0]])
                continue
            before = (time > reset_start) & (time < let_go)
            away = np.flatnonzero(np.abs(plate[before] - final) > SETTLED_V)
            # the first sample back inside the band, so the margin is never read long
            entered = time[before][away[-1] + 1] if away.size and away[-1] + 1 < before.sum() else let_go
            margins.append(let_go - entered if away.size else let_go - reset_start)
        delays.append(let_go - reset_start)
    if not delays:
        raise BenchError("no bit trial after the start of calibration")
    return {
        "release_trials": len(delays),
        "release_margin_ns": float(min(margins)) * 1e9,
        "release_plate_error_mv": float(max(errors)) * 1e3,
        "release_delay_min_ns": float(min(delays)) * 1e9,
        "release_delay_max_ns": float(max(delays)) * 1e9,
    }


def vcmt_at_releases(waves, vdd, first_conversion):
    """VCMT as each top-plate reset lets go, from the first calibration conversion through the
    first conversion after calibration: the level that every top plate is sampled at."""
    time = waves["time"]
    sample_top, vcmt = need(waves, "v(sample_top)", VCMT)
    releases = crossings(time, sample_top, vdd / 2, "fall")
    releases = releases[releases <= first_conversion + 1e-12]
    if releases.size < 2:
        raise BenchError(f"{releases.size} top-plate releases up to the first conversion, at least 2 expected")
    levels = np.interp(releases, time, vcmt)
    calibration = levels[:-1]
    return {
        "vcmt_release_first_v": float(levels[0]),
        "vcmt_release_cal_min_v": float(calibration.min()),
        "vcmt_release_cal_max_v": float(calibration.max()),
        "vcmt_release_conversion_v": float(levels[-1]),
        "vcmt_release_min_v": float(levels.min()),
        "vcmt_release_max_v": float(levels.max()),
    }


def agreement(results, converter):
    """Model codes for the ramp's sampled levels at the trim code that calibration found, against the
    transistors' codes: the largest difference and the model's codes."""
    levels_p = np.array([results[f"vinp{k}_v"] for k in range(RAMP_POINTS)])
    levels_n = np.array([results[f"vinn{k}_v"] for k in range(RAMP_POINTS)])
    codes = np.array([results[f"code{k}"] for k in range(RAMP_POINTS)])
    predicted = converter.convert(levels_p, levels_n, results["trim_code"])
    return int(np.max(np.abs(predicted - codes))), [int(code) for code in predicted]


def trim_table(header, netlist, workdir):
    """The dac bench's differential weight error of every search code, from a simulation of its own."""
    return dac.search_table(*dac.simulate(header, netlist, workdir))


def environment():
    """Header, netlist, run folder, supply and reference that signoff gives a command bench."""
    return (
        os.environ["SIGNOFF_HEADER"],
        os.environ["SIGNOFF_NETLIST"],
        Path(os.environ["SIGNOFF_DIR"]),
        float(os.environ["SIGNOFF_VDD"]),
        float(os.environ["SIGNOFF_VREF"]),
    )


def model_converter(header, netlist, workdir, vref):
    """The model with every parameter from this corner's own block simulations, in workdir/model."""
    return model.converter_from_simulations(header, netlist, workdir / "model", vref, float(os.environ["SIGNOFF_TEMP"]))


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def sequencer(root):
    """The cosimulated sequencer with one calibration pair a trial."""
    cosim = root / "build" / "cosim" / "jinbridge_cosim_pairs1.so"
    if not cosim.is_file():
        raise BenchError(f"{cosim} is missing; run make cosim")
    return cosim


def main():
    try:
        header, netlist, workdir, vdd, vref = environment()
    except KeyError as missing:
        print(f"convert: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        cosim = sequencer(root)
        table = trim_table(header, netlist, workdir / "trim")
        stop = sample_instants()[-1] + 12 * PERIOD
        waves_wanted = SEQUENCE_WAVES + ["v(vref_source)", "i(vvdd)", "i(vvddb)", "i(vvref)"] + PLATES + [VCMT, RELEASE, "v(latch_set)"] + BOTTOM_PLATES
        waves = simulate(workdir, deck(header, netlist, root, cosim, vdd, vref, stop, waves_wanted))
        results = figures(waves, vdd, vref, table)
        if "ramp_error_lsb" in results:
            results["agreement_lsb"], predicted = agreement(results, model_converter(header, netlist, workdir, vref))
            for index, code in enumerate(predicted):
                results[f"model_code{index}"] = code
    except ERRORS as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
