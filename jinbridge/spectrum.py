"""The spectrum bench: the whole converter on transistors with the sequencer, from power-up through
calibration to a record of conversions of a sine near Nyquist."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jinbridge import convert, measure, model
from jinbridge.waveform import need

CONVERSIONS = 64
INPUT_DBFS = -1.0
# phase of the input at the first predicted sampling instant, clear of the codes' transitions
START_PHASE = 0.3
# the levels read from the sources must be the sine that the model is given
SOURCE_TOLERANCE = 10e-6


class SpectrumError(RuntimeError):
    pass


def cycles_of(conversions):
    """Input cycles in a record: one short of half the record, so that every sample has its own phase."""
    if conversions < 8 or conversions & (conversions - 1):
        raise SpectrumError(f"{conversions} conversions; the record must be a power of two from 8")
    return conversions // 2 - 1


def sine_fit(codes, cycles):
    """Least-squares fit of an offset, a sine and a cosine at the known frequency of cycles per record:
    the three amplitudes and what the fit leaves."""
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the codes are not numbers") from None
    if codes.ndim != 1 or codes.size < 8:
        raise SpectrumError(f"a record of shape {codes.shape}, at least 8 codes in a row expected")
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("a code is not finite")
    if not 0 < cycles < codes.size / 2:
        raise SpectrumError(f"{cycles} cycles in {codes.size} samples is not below Nyquist")
    phase = 2 * np.pi * cycles * np.arange(codes.size) / codes.size
    basis = np.column_stack([np.ones(codes.size), np.sin(phase), np.cos(phase)])
    fitted, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    signal = (fitted[1] ** 2 + fitted[2] ** 2) / 2
    residue = codes - basis @ fitted
    # rounding leaves about 1e-26 of either where there is none
    if signal <= 1e-12 * float(np.mean(codes ** 2)) or float(np.mean(residue ** 2)) <= 1e-12 * signal:
        raise SpectrumError("the record has no signal or no residue")
    return fitted, residue


def sine_fit_sndr_db(codes, cycles):
    """SNDR of a record: the power of the sine fitted at its known frequency over the power of the residue."""
    fitted, residue = sine_fit(codes, cycles)
    return 10 * math.log10((fitted[1] ** 2 + fitted[2] ** 2) / 2 / float(np.mean(residue ** 2)))


def lag_s(codes, reference, cycles, frequency):
    """Time by which the sine fitted to codes lags the one fitted to reference."""
    fitted, _ = sine_fit(codes, cycles)
    against, _ = sine_fit(reference, cycles)
    turn = math.atan2(against[2], against[1]) - math.atan2(fitted[2], fitted[1])
    return math.remainder(turn, 2 * math.pi) / (2 * math.pi * frequency)


@dataclass(frozen=True)
class Tone:
    """Differential sine of the input: peak amplitude in volts, frequency, and phase at time zero."""

    amplitude: float
    frequency: float
    phase: float

    def level(self, sign, time):
        return convert.INPUT_COMMON + sign * self.amplitude / 2 * np.sin(2 * np.pi * self.frequency * time + self.phase)

    def source(self, sign):
        """Value of an ngspice source of one side; the N side is the P side half a cycle on."""
        degrees = math.degrees(self.phase + (0 if sign > 0 else math.pi)) % 360
        return f"sin({convert.INPUT_COMMON} {self.amplitude / 2:.9f} {self.frequency:.9e} 0 0 {degrees:.9f})"


def tone(vref, conversions):
    cycles = cycles_of(conversions)
    frequency = cycles * model.SAMPLE_RATE / conversions
    first = convert.sample_instants(1)[0]
    return Tone(vref * 10 ** (INPUT_DBFS / 20), frequency, START_PHASE - 2 * np.pi * frequency * first)


def figures(waves, vdd, table, sine, conversions):
    """Figures of the calibration and the record, and the sampling instants (None where calibration never ended)."""
    out, cal_end = convert.calibration(waves, vdd, table)
    if cal_end is None:
        return out, None
    time = waves["time"]
    cycles = cycles_of(conversions)
    falls, codes = convert.conversions(waves, vdd, cal_end, conversions)
    inp, inn = need(waves, "v(inp_source)", "v(inn_source)")
    level_p, level_n = np.interp(falls, time, inp), np.interp(falls, time, inn)
    drift = max(np.max(np.abs(level_p - sine.level(1, falls))), np.max(np.abs(level_n - sine.level(-1, falls))))
    if drift > SOURCE_TOLERANCE:
        raise SpectrumError(f"the sources are {drift * 1e6:.1f} uV from the sine the bench meant")

    out["conversions"] = conversions
    out["cycles"] = cycles
    out["input_khz"] = sine.frequency / 1e3
    out["sample_period_ns"] = float(np.mean(np.diff(falls))) * 1e9
    for index, code in enumerate(codes):
        out[f"code{index:02d}"] = code
    out["sndr_db"] = sine_fit_sndr_db(codes, cycles)

    # ideal quantiser of the levels at the sampling instants
    ideal = measure.ideal_codes(level_p - level_n)
    out["ideal_sndr_db"] = sine_fit_sndr_db(ideal, cycles)
    out["codes_off_ideal"] = int(np.count_nonzero(np.array(codes) != ideal))
    out["largest_off_ideal"] = int(np.max(np.abs(np.array(codes) - ideal)))
    out["lag_ns"] = lag_s(codes, ideal, cycles, sine.frequency) * 1e9
    out.update(fitted_comparison(codes, cycles))
    return out, falls


def fitted_comparison(codes, cycles):
    """Codes against an ideal quantiser of the sine fitted to them, which absorbs the sampling path's
    delay and gain: how many differ, and how far the farthest of those lies from its transition."""
    codes = np.asarray(codes, dtype=float)
    fitted, residue = sine_fit(codes, cycles)
    level = codes - residue + 0.5
    ideal = np.floor(level)
    differ = ideal != codes
    distance = np.abs(level - np.round(level))
    return {
        "codes_off_fitted": int(np.count_nonzero(differ)),
        "farthest_off_fitted_lsb": float(np.max(distance[differ])) if differ.any() else 0.0,
    }


def model_figures(results, falls, sine, converter):
    """The model's codes at the same instants and trim code. The model takes the sources through its
    own sampling path, as its bench does, so that the path's delay is not counted as a difference."""
    cycles = results["cycles"]
    codes = np.array([results[f"code{index:02d}"] for index in range(results["conversions"])])
    level_p, level_n = converter.sampled(falls, lambda t: sine.level(1, t), lambda t: sine.level(-1, t))
    predicted = converter.convert(level_p, level_n, results["trim_code"])
    ideal = measure.ideal_codes(sine.level(1, falls) - sine.level(-1, falls))
    return {
        "model_sndr_db": sine_fit_sndr_db(predicted, cycles),
        "codes_off_model": int(np.count_nonzero(codes != predicted)),
        "largest_off_model": int(np.max(np.abs(codes - predicted))),
        "model_lag_ns": lag_s(predicted, ideal, cycles, sine.frequency) * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--conversions", type=int, default=CONVERSIONS,
                        help="record length, a power of two from 8; a shorter record makes a trial run")
    args = parser.parse_args(argv)
    try:
        header, netlist, workdir, vdd, vref = convert.environment()
    except KeyError as missing:
        print(f"spectrum: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        sine = tone(vref, args.conversions)
        cosim = convert.sequencer(root)
        table = convert.trim_table(header, netlist, workdir / "trim")
        stop = convert.sample_instants(args.conversions)[-1] + 12 * convert.PERIOD
        inputs = (sine.source(1), sine.source(-1))
        text = convert.deck(header, netlist, root, cosim, vdd, vref, stop, convert.SEQUENCE_WAVES,
                            inputs=inputs, title="jinbridge spectrum")
        waves = convert.simulate(workdir, text, "spectrum")
        results, falls = figures(waves, vdd, table, sine, args.conversions)
        if falls is not None:
            results.update(model_figures(results, falls, sine, convert.model_converter(header, netlist, workdir, vref)))
    except convert.ERRORS + (SpectrumError,) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    convert.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
