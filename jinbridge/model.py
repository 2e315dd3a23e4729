"""Error and noise model of the converter: the DAC's plate weights, the comparator, the sampling path and
the top plates' leakage, with the sequencer's calibration search, DNL by transition search and a coherent
spectrum.

Each side's top plate moves by w[trim, k] volts for every volt on plate k, so a conversion's comparator
input is the sum over plates of w times the plate's level in the trial less its level while sampling.
"""

import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import elementwise
from scipy.signal import periodogram

from jinbridge import dac

BITS = 10
CODES = 1 << BITS
PLATES = 14
SIDE_TRIMS = 16
SEARCH_CODES = 32
SEARCH_BITS = 5
PAIRS = 8
LSB_PER_UNIT = 32

PERIOD = 62.5e-9
SAMPLE_RATE = 1e6
BOLTZMANN = 1.380649e-23

SAMPLED_PLATES = (5, 6, 7, 8, 9, 10)
LSB_ARRAY = (0, 1, 2, 3, 4, 11, 12, 13)
STEP_PLATE = 5

# plate codes, bit k drives plate k to VREF, as in the sequencer
SAMPLING_CODE_P = 0b000_0_10000_10000
SAMPLING_CODE_N = 0b000_0_10000_01111
STEP_RESET_CODE = 0b000_0_00001_00000
STEP_CODE = 0b111_0_00000_11111
RESOLVE_BASE_CODE = 0b000_0_10000_00000
RESOLVE_START = 64
RAW_BITS = 7

# the 100 Ohm a side that every bench feeds the input through
SOURCE_OHM = 100.0


def search_threshold(pairs):
    """Quarter units of pair sum below the balance down to which the search keeps a trial bit."""
    return (17 * pairs + 9) // 10


class ModelError(RuntimeError):
    pass


def plate_bits(code):
    """Levels (0 or 1) of the 14 plates for a plate code, as a float array."""
    return np.array([(code >> k) & 1 for k in range(PLATES)], dtype=float)


def split_trim(search_code):
    """Side codes of a 5-bit search code, as the dac bench splits them."""
    try:
        return dac.split_trim(search_code)
    except ValueError as error:
        raise ModelError(str(error)) from None


def resolve_code(raw):
    """Plate code of the resolving side: raw bits 6 to 2 on plates 4 to 0, bits 1 and 0 on plates 11 and 12."""
    code = RESOLVE_BASE_CODE | (raw >> 2)
    code |= ((raw >> 1) & 1) << 11
    code |= (raw & 1) << 12
    return code


@dataclass
class Side:
    """One side of the DAC: top-plate weights of every plate at every trim code, and its node capacitances."""

    weights: np.ndarray
    top_farad: float
    x_weights: np.ndarray = None
    x_to_top: float = 0.0

    def __post_init__(self):
        self.weights = np.asarray(self.weights, dtype=float)
        if self.weights.shape != (SIDE_TRIMS, PLATES):
            raise ModelError(f"weights of shape {self.weights.shape}, {(SIDE_TRIMS, PLATES)} expected")
        if not np.all(np.isfinite(self.weights)) or np.any(self.weights <= 0):
            raise ModelError("a plate weight is not a positive number")
        if not (math.isfinite(self.top_farad) and self.top_farad > 0):
            raise ModelError(f"top-plate capacitance {self.top_farad!r} is not positive")
        if self.x_weights is not None:
            self.x_weights = np.asarray(self.x_weights, dtype=float)
            if self.x_weights.shape != (SIDE_TRIMS, PLATES) or not np.all(np.isfinite(self.x_weights)):
                raise ModelError("bridge-node weights are not a finite 16 x 14 table")

    def weight_error_lsb(self, trim):
        """32-code weight error of the LSB array against one MSB unit, as the dac bench measures it."""
        row = self.weights[trim]
        return LSB_PER_UNIT * (row[list(LSB_ARRAY)].sum() - row[STEP_PLATE]) / row[STEP_PLATE]

    def sampled_farad(self):
        """Capacitance that the input gates drive: the sampled plates' share of the top plate."""
        return float(self.weights[SIDE_TRIMS // 2, list(SAMPLED_PLATES)].sum() * self.top_farad)


@dataclass
class Comparator:
    offset_v: float = 0.0
    memory_v: float = 0.0
    noise_v: float = 0.0

    def __post_init__(self):
        for name in ("offset_v", "memory_v", "noise_v"):
            if not math.isfinite(getattr(self, name)):
                raise ModelError(f"comparator {name} is not finite")
        if self.noise_v < 0:
            raise ModelError("comparator noise is negative")


@dataclass
class Sampler:
    """Combined on-resistance of the input gates against the input level."""

    input_v: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.9]))
    ron_ohm: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))

    def __post_init__(self):
        self.input_v = np.asarray(self.input_v, dtype=float)
        self.ron_ohm = np.asarray(self.ron_ohm, dtype=float)
        if self.input_v.shape != self.ron_ohm.shape or self.input_v.size < 2:
            raise ModelError("on-resistance table has no matching levels")
        if np.any(np.diff(self.input_v) <= 0):
            raise ModelError("on-resistance levels are not rising")
        if not np.all(np.isfinite(self.ron_ohm)) or np.any(self.ron_ohm < 0):
            raise ModelError("an on-resistance is not a non-negative number")

    def ron(self, level):
        return np.interp(level, self.input_v, self.ron_ohm)


@dataclass
class Leakage:
    """Current into a held node (positive in) against its voltage."""

    voltage: np.ndarray = field(default_factory=lambda: np.array([-1.0, 2.0]))
    current: np.ndarray = field(default_factory=lambda: np.array([0.0, 0.0]))

    def __post_init__(self):
        self.voltage = np.asarray(self.voltage, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        if self.voltage.shape != self.current.shape or self.voltage.size < 2:
            raise ModelError("leakage table has no matching voltages")
        if np.any(np.diff(self.voltage) <= 0):
            raise ModelError("leakage voltages are not rising")
        if not np.all(np.isfinite(self.current)):
            raise ModelError("a leakage current is not finite")

    def at(self, voltage):
        return np.interp(voltage, self.voltage, self.current)


@dataclass
class Converter:
    p: Side
    n: Side
    vref: float = 0.9
    vcmt: float = 0.35
    temp_c: float = 27.0
    comparator: Comparator = field(default_factory=Comparator)
    sampler: Sampler = field(default_factory=Sampler)
    top_leakage: Leakage = field(default_factory=Leakage)
    x_leakage: Leakage = field(default_factory=Leakage)

    @property
    def lsb(self):
        return 2 * self.vref / CODES

    def ktc_v(self, side):
        return math.sqrt(BOLTZMANN * (self.temp_c + 273.15) / side.top_farad)

    # DAC

    def search_table(self):
        """Differential 32-code weight error of every search code, the mean of the two sides."""
        table = []
        for code in range(SEARCH_CODES):
            p_trim, n_trim = split_trim(code)
            table.append((self.p.weight_error_lsb(p_trim) + self.n.weight_error_lsb(n_trim)) / 2)
        return np.array(table)

    def _top(self, side, trim, sample_levels, trial_codes):
        """Top-plate voltage less VCMT for plate levels while sampling (n, 14) and trial plate codes (n,)."""
        row = side.weights[trim]
        bits = (trial_codes[:, None] >> np.arange(PLATES)) & 1
        return self.vref * (bits @ row) - sample_levels @ row

    def _x(self, side, trim, sample_levels, trial_codes):
        if side.x_weights is None:
            return None
        row = side.x_weights[trim]
        bits = (trial_codes[:, None] >> np.arange(PLATES)) & 1
        return self.vref * (bits @ row) - sample_levels @ row

    def _leak(self, top, x, charge_top, charge_x, duration):
        """Charge the held top plate and bridge node gain over duration at their present voltages."""
        charge_top = charge_top + self.top_leakage.at(self.vcmt + top) * duration
        if x is not None:
            charge_x = charge_x + self.x_leakage.at(self.vcmt + x) * duration
        return charge_top, charge_x

    def _threshold(self, previous):
        return self.comparator.offset_v + np.where(previous, -self.comparator.memory_v, self.comparator.memory_v)

    # conversion

    def convert(self, vin_p, vin_n, search_code, rng=None, previous=False, chain=True):
        """Codes for the sampled input levels of each side, taken as consecutive conversions.

        rng draws kT/C at each top-plate reset and comparator noise at each decision; without it the
        conversion is noise-free. previous is DECISION before the first conversion, or before every
        conversion when chain is false.
        """
        vin_p = np.atleast_1d(np.asarray(vin_p, dtype=float))
        vin_n = np.atleast_1d(np.asarray(vin_n, dtype=float))
        if vin_p.shape != vin_n.shape:
            raise ModelError("the two sides have different numbers of samples")
        count = vin_p.size
        noise = {"reset_p": np.zeros(count), "reset_n": np.zeros(count), "decision": np.zeros((BITS, count))}
        if rng is not None:
            noise["reset_p"] = rng.normal(0.0, self.ktc_v(self.p), count)
            noise["reset_n"] = rng.normal(0.0, self.ktc_v(self.n), count)
            noise["decision"] = rng.normal(0.0, self.comparator.noise_v, (BITS, count))

        # The first trial's threshold follows the last decision of the conversion before. A pass
        # takes those decisions from the pass before, which is exact up to one more conversion each
        # time, so the passes stop once nothing changes.
        before = np.full(count, bool(previous))
        if not chain or not self.comparator.memory_v:
            return self._conversions(vin_p, vin_n, search_code, noise, before)[0]
        for _ in range(count + 1):
            result, last = self._conversions(vin_p, vin_n, search_code, noise, before)
            chained = np.concatenate(([bool(previous)], last[:-1]))
            if np.array_equal(chained, before):
                return result
            before = chained
        raise ModelError("the comparator memory chain did not settle")

    def _conversions(self, vin_p, vin_n, search_code, noise, before):
        count = vin_p.size
        p_trim, n_trim = split_trim(search_code)
        levels = {}
        for label, side_code, vin in (("p", SAMPLING_CODE_P, vin_p), ("n", SAMPLING_CODE_N, vin_n)):
            sample = np.tile(self.vref * plate_bits(side_code), (count, 1))
            sample[:, list(SAMPLED_PLATES)] = vin[:, None]
            levels[label] = sample

        result = np.zeros(count, dtype=np.int64)
        last = before
        charges = [np.zeros(count) for _ in range(4)]
        # the top plate floats for half a period before the first trial, at about VCMT
        held = 0.5 * PERIOD
        for index, bit in enumerate(reversed(range(BITS))):
            trial = result | (1 << bit)
            code_n = (~trial) & (CODES - 1)
            top_p = self._top(self.p, p_trim, levels["p"], trial) + noise["reset_p"]
            top_n = self._top(self.n, n_trim, levels["n"], code_n) + noise["reset_n"]
            x_p = self._x(self.p, p_trim, levels["p"], trial)
            x_n = self._x(self.n, n_trim, levels["n"], code_n)

            # leakage up to this trial's set edge, half a period after the DAC moves
            charges[0], charges[1] = self._leak(top_p, x_p, charges[0], charges[1], held + 0.5 * PERIOD)
            charges[2], charges[3] = self._leak(top_n, x_n, charges[2], charges[3], held + 0.5 * PERIOD)
            held = 0.5 * PERIOD
            top_p = top_p + (charges[0] + self.p.x_to_top * charges[1]) / self.p.top_farad
            top_n = top_n + (charges[2] + self.n.x_to_top * charges[3]) / self.n.top_farad

            decision = top_p - top_n + noise["decision"][index] > self._threshold(last)
            result = np.where(decision, result, trial)
            last = decision
        return result, last

    def sampled(self, times, signal_p, signal_n):
        """Levels that the bottom plates hold at each sampling instant: the input delayed by the sampling
        path's time constant, source resistance and on-resistance into the sampled plates, at that level."""
        out = []
        for side, signal in ((self.p, signal_p), (self.n, signal_n)):
            farad = side.sampled_farad()
            level = signal(times)
            for _ in range(3):
                level = signal(times - (SOURCE_OHM + self.sampler.ron(level)) * farad)
            out.append(level)
        return out

    # calibration

    def _calibration_tables(self):
        """Each side's top-plate step at every side trim (16,), and its resolving level at every side trim
        and raw code (16, 128), both against the levels at the top-plate reset."""
        step = plate_bits(STEP_CODE) - plate_bits(STEP_RESET_CODE)
        reset = plate_bits(resolve_code(RESOLVE_START))
        resolving = np.array([plate_bits(resolve_code(raw)) for raw in range(1 << RAW_BITS)]) - reset
        return {label: (self.vref * side.weights @ step, self.vref * side.weights @ resolving.T)
                for label, side in (("p", self.p), ("n", self.n))}

    def _calibration_conversions(self, side, p_trims, n_trims, tables, rng, last):
        """Raw results of one calibration conversion in every draw: side 0 steps P and resolves on N, side 1
        the reverse. last is DECISION before it in each draw."""
        count = last.size
        if side == 0:
            step, resolve = self.p, self.n
            stepped, resolving_table = tables["p"][0][p_trims], tables["n"][1][n_trims]
        else:
            step, resolve = self.n, self.p
            stepped, resolving_table = tables["n"][0][n_trims], tables["p"][1][p_trims]
        if rng is not None:
            stepped = stepped + rng.normal(0.0, self.ktc_v(step), count)
            reset_noise = rng.normal(0.0, self.ktc_v(resolve), count)
        else:
            reset_noise = np.zeros(count)

        draws = np.arange(count)
        raw = np.zeros(count, dtype=np.int64)
        for bit in reversed(range(RAW_BITS)):
            trial = raw | (1 << bit)
            resolving = resolving_table[draws, trial] + reset_noise
            difference = stepped - resolving if side == 0 else resolving - stepped
            if rng is not None and self.comparator.noise_v > 0:
                difference = difference + rng.normal(0.0, self.comparator.noise_v, count)
            decision = difference > self._threshold(last)
            keep = decision if side == 0 else ~decision
            raw = np.where(keep, trial, raw)
            last = decision
        return raw, last

    def calibrate_draws(self, draws, rng=None, pairs=PAIRS):
        """Search codes of independent calibrations taken side by side, each the sequencer's search of five
        trials from the top bit with pairs conversion pairs a trial, and the raw results as (side, array)."""
        if draws < 1 or pairs < 1:
            raise ModelError(f"{draws} calibrations of {pairs} pairs a trial")
        tables = self._calibration_tables()
        split = np.array([split_trim(code) for code in range(SEARCH_CODES)])
        search = np.full(draws, 1 << (SEARCH_BITS - 1))
        last = np.zeros(draws, dtype=bool)
        raws = []
        for trial in reversed(range(SEARCH_BITS)):
            p_trims, n_trims = split[search, 0], split[search, 1]
            total = np.zeros(draws, dtype=np.int64)
            for _ in range(pairs):
                for side in (0, 1):
                    raw, last = self._calibration_conversions(side, p_trims, n_trims, tables, rng, last)
                    raws.append((side, raw))
                    total += raw - RESOLVE_START
            search = np.where(total + search_threshold(pairs) <= 0, search & ~(1 << trial), search)
            if trial > 0:
                search = search | (1 << (trial - 1))
        return search, raws

    def calibrate(self, rng=None, pairs=PAIRS):
        """One calibration: its search code and the raw result of each conversion as (side, raw)."""
        search, raws = self.calibrate_draws(1, rng, pairs)
        return int(search[0]), [(side, int(raw[0])) for side, raw in raws]


def trim_draw_figures(draws, best):
    """Spread of the search codes of many noisy calibrations, their largest distance from the best code,
    and how many end more than one code from it."""
    draws = np.asarray(draws)
    if draws.ndim != 1 or draws.size == 0 or not np.issubdtype(draws.dtype, np.integer):
        raise ModelError("search codes must be a non-empty row of integers")
    if np.any((draws < 0) | (draws >= SEARCH_CODES)) or not 0 <= best < SEARCH_CODES:
        raise ModelError(f"a search code outside 0 to {SEARCH_CODES - 1}")
    distance = np.abs(draws - best)
    return {
        "trim_spread_codes": int(np.ptp(draws)),
        "trim_off_best_codes": int(distance.max()),
        "trim_far_draws": int(np.sum(distance > 1)),
    }


# linearity and spectrum

def code_density(converter, search_code, points_per_lsb=64, margin_lsb=4):
    """Histogram of codes over a uniform differential ramp beyond both ends of the range, noise-free."""
    lsb = converter.lsb
    full = converter.vref
    count = int(round((2 * full + 2 * margin_lsb * lsb) / lsb * points_per_lsb))
    vdiff = -full - margin_lsb * lsb + (np.arange(count) + 0.5) * lsb / points_per_lsb
    common = converter.vref / 2
    codes = converter.convert(common + vdiff / 2, common - vdiff / 2, search_code)
    return np.bincount(codes, minlength=CODES)


def transitions(converter, search_code, tolerance_v=1e-12):
    """Differential input of each transition into codes 1 to 1023, noise-free, by a bracketed root search.

    The comparator is static, so the SAR's code never falls as the input rises, and each transition
    is the lowest input that reaches its code.
    """
    lsb = converter.lsb
    common = converter.vref / 2
    targets = np.arange(1, CODES)

    # The search sees only whether each code is reached, so the two searches either side of a missing
    # code take the same steps and end on the same level.
    def reached(vdiff, target):
        codes = converter.convert(common + vdiff / 2, common - vdiff / 2, search_code, chain=False)
        return np.where(codes >= target, 0.5, -0.5)

    low = np.full(targets.size, -converter.vref - 8 * lsb)
    high = np.full(targets.size, converter.vref + 8 * lsb)
    found = elementwise.find_root(reached, (low, high), args=(targets,),
                                  tolerances={"xatol": tolerance_v, "xrtol": 0.0})
    if not np.all(found.success):
        failed = int(np.argmin(found.success))
        raise ModelError(f"no transition into code {targets[failed]} (search status {int(found.status[failed])})")
    return (found.bracket[0] + found.bracket[1]) / 2


def transition_dnl_inl(levels):
    """DNL and INL in LSB of codes 1 to 1022 from the transition levels, on the mean inner code width."""
    levels = np.asarray(levels, dtype=float)
    if levels.size != CODES - 1:
        raise ModelError(f"{levels.size} transitions, {CODES - 1} expected")
    widths = np.diff(levels)
    if np.any(widths < 0):
        raise ModelError("a transition lies below the one before it")
    return _dnl_inl(widths)


def _dnl_inl(widths):
    if widths.sum() <= 0:
        raise ModelError("no inner code has a width")
    dnl = widths / widths.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return dnl, inl


def dnl_inl(histogram):
    """DNL and INL in LSB of codes 1 to 1022 from a code-density histogram, on the mean inner code width."""
    histogram = np.asarray(histogram, dtype=float)
    if histogram.size != CODES:
        raise ModelError(f"histogram of {histogram.size} codes, {CODES} expected")
    return _dnl_inl(histogram[1:-1])


def sine_input(converter, samples=4096, cycles=2039, dbfs=-1.0, phase=0.3):
    """Coherent sine of the differential input at the sampling instants, each side a function of time."""
    if math.gcd(samples, cycles) != 1:
        raise ModelError(f"{cycles} cycles in {samples} samples is not coherent")
    amplitude = converter.vref * 10 ** (dbfs / 20)
    frequency = cycles * SAMPLE_RATE / samples
    common = converter.vref / 2

    def side(sign):
        return lambda t: common + sign * amplitude / 2 * np.sin(2 * np.pi * frequency * t + phase)

    return np.arange(samples) / SAMPLE_RATE, side(1), side(-1), frequency


def power_spectrum(codes):
    """One-sided power of each bin up to Nyquist with the mean removed; no window, the record is coherent."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 4 or not np.all(np.isfinite(codes)):
        raise ModelError("a record must be a row of at least four finite codes")
    _, power = periodogram(codes, window="boxcar", detrend="constant", scaling="spectrum")
    return power


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC, up to Nyquist."""
    power = power_spectrum(codes)
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if signal <= 0 or rest <= 0:
        raise ModelError("the record has no signal or no noise")
    return 10 * math.log10(signal / rest)


def spectrum_db(codes):
    """Power of each bin up to Nyquist in dB against the largest."""
    power = power_spectrum(codes)
    return 10 * np.log10(np.maximum(power / power.max(), 1e-30))


# a converter drawn from capacitances, for the tests and as the ideal reference

UNITS = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16, 5: 1, 6: 2, 7: 4, 8: 8, 9: 16, 10: 1, 11: 0.5, 12: 0.25, 13: 0.25}
ON_TOP = (5, 6, 7, 8, 9, 10)


def side_from_capacitors(plates, bridge, trim_units, top_parasitic=0.0, x_parasitic=0.0):
    """Weights of a side from its capacitors in farads: plates[k], the bridge, and trim_units[b] per bit.

    A trim capacitor whose bit is set ties X to VSS, one whose bit is clear floats and loads nothing.
    The top plate T and bridge node X conserve charge: C_TT dT - Cb dX = sum of C_k dV_k on T, and
    C_XX dX - Cb dT = sum of C_k dV_k on X.
    """
    plates = np.asarray(plates, dtype=float)
    on_top = np.array([k in ON_TOP for k in range(PLATES)])
    weights = np.zeros((SIDE_TRIMS, PLATES))
    x_weights = np.zeros((SIDE_TRIMS, PLATES))
    top_farad = x_to_top = None
    for trim in range(SIDE_TRIMS):
        trim_farad = sum(trim_units[bit] for bit in range(4) if trim >> bit & 1)
        c_tt = plates[on_top].sum() + bridge + top_parasitic
        c_xx = plates[~on_top].sum() + bridge + x_parasitic + trim_farad
        matrix = np.array([[c_tt, -bridge], [-bridge, c_xx]])
        inverse = np.linalg.inv(matrix)
        for k in range(PLATES):
            charge = np.array([plates[k], 0.0]) if on_top[k] else np.array([0.0, plates[k]])
            weights[trim, k], x_weights[trim, k] = inverse @ charge
        if trim == SIDE_TRIMS // 2:
            top_farad = 1 / inverse[0, 0]
            x_to_top = inverse[0, 1] / inverse[0, 0]
    return Side(weights=weights, top_farad=top_farad, x_weights=x_weights, x_to_top=x_to_top)


def ideal_side(unit=151.6e-15, trim_unit=55e-15, bridge_error_lsb=0.0, trim_zero=7.5, mismatch=None,
               top_parasitic=20e-15, x_parasitic=30e-15):
    """A side whose LSB array weighs exactly one MSB unit at side trim trim_zero, less bridge_error_lsb.

    mismatch, when given, is an array of relative errors for each unit capacitor of plates 0 to 9, in
    plate order (1, 2, 4, 8, 16, 1, 2, 4, 8, 16 units).
    """
    plates = np.array([UNITS[k] * unit for k in range(PLATES)])
    if mismatch is not None:
        mismatch = np.asarray(mismatch, dtype=float)
        offsets = np.cumsum([0] + [UNITS[k] for k in range(10)])
        if mismatch.size != offsets[-1]:
            raise ModelError(f"{mismatch.size} unit errors, {offsets[-1]} expected")
        for k in range(10):
            plates[k] = unit * (UNITS[k] + mismatch[offsets[k]:offsets[k + 1]].sum())
    trim_units = [trim_unit * (1 << bit) for bit in range(4)]

    # the bridge that makes the LSB array weigh one unit at the nominal trim, then the bridge error
    lsb_array = plates[list(LSB_ARRAY)].sum()
    x_load = x_parasitic + trim_unit * trim_zero
    target = unit * (1 - bridge_error_lsb / LSB_PER_UNIT)
    bridge = target * (lsb_array + x_load) / (lsb_array - target)
    return side_from_capacitors(plates, bridge, trim_units, top_parasitic, x_parasitic)


def ideal_converter(**side_options):
    return Converter(p=ideal_side(**side_options), n=ideal_side(**side_options))


# the model bench

UNCALIBRATED_CODE = 1 << (SEARCH_BITS - 1)
TRIM_DRAWS = 100
SPECTRUM_SAMPLES = 4096
SPECTRUM_CYCLES = 2039


def converter_from_simulations(header, netlist, workdir, vref, temp_c):
    """A converter whose every parameter comes from this corner's own block simulations."""
    from jinbridge import parameters

    workdir = Path(workdir)
    array = parameters.array(header, netlist, workdir / "array")
    comparator = parameters.comparator(header, netlist, workdir / "comparator")
    sampler = parameters.sampler(header, netlist, workdir / "sampler")
    leakage = parameters.leakage(header, netlist, workdir / "leakage")
    sides = {}
    for label in ("p", "n"):
        side = array[label]
        sides[label] = Side(
            weights=side["weights"],
            top_farad=side["top_farad"],
            x_weights=side["x_weights"],
            x_to_top=side["x_to_top"],
        )
    return Converter(
        p=sides["p"],
        n=sides["n"],
        vref=vref,
        vcmt=leakage["vcmt_v"],
        temp_c=temp_c,
        comparator=Comparator(
            offset_v=comparator["offset_v"], memory_v=comparator["memory_v"], noise_v=comparator["noise_v"]
        ),
        sampler=Sampler(input_v=sampler["input_v"], ron_ohm=sampler["ron_ohm"]),
        top_leakage=Leakage(voltage=leakage["top_v"], current=leakage["top_a"]),
        x_leakage=Leakage(voltage=leakage["x_v"], current=leakage["x_a"]),
    )


def figures(converter, seed, workdir=None):
    """Every figure of the model bench for one converter; workdir, when given, gets the plot data."""
    out = {}
    rng = np.random.default_rng(seed)

    # plate weights at the middle trim code, in units of plate 5
    for label, side in (("p", converter.p), ("n", converter.n)):
        row = side.weights[SIDE_TRIMS // 2]
        for plate in range(PLATES):
            out[f"units_{label}{plate:02d}"] = row[plate] / row[STEP_PLATE] * (
                1 if plate in ON_TOP else LSB_PER_UNIT
            )
    out["top_pf"] = converter.p.top_farad * 1e12
    out["offset_mv"] = converter.comparator.offset_v * 1e3
    out["noise_uv"] = converter.comparator.noise_v * 1e6
    out["ron_bump_ohm"] = float(np.ptp(converter.sampler.ron_ohm))

    # Calibration with the comparator noise and kT/C of the corner. The first draw is the seed's own
    # calibration, which the DNL and the spectrum use.
    table = converter.search_table()
    best = int(np.argmin(np.abs(table)))
    draws, _ = converter.calibrate_draws(TRIM_DRAWS, rng)
    trim = int(draws[0])
    out["trim_code"] = trim
    out["trim_best"] = best
    out["trim_error_codes"] = abs(trim - best)
    out["residue_lsb"] = abs(float(table[trim]))
    out.update(trim_draw_figures(draws, best))

    # linearity, noise-free, by transition search
    dnl, inl = transition_dnl_inl(transitions(converter, trim))
    uncal_dnl, _ = transition_dnl_inl(transitions(converter, UNCALIBRATED_CODE))
    out["dnl_lsb"] = float(np.max(np.abs(dnl)))
    out["inl_lsb"] = float(np.max(np.abs(inl)))
    out["dnl_uncal_lsb"] = float(np.max(np.abs(uncal_dnl)))
    out["missing_codes"] = int(np.sum(dnl <= -0.999))
    # DNL of the code just below each major transition
    for code in (256, 512, 768):
        out[f"dnl_t{code}"] = float(dnl[code - 2])

    # spectrum with noise, the sampling path and leakage
    times, signal_p, signal_n, frequency = sine_input(converter, SPECTRUM_SAMPLES, SPECTRUM_CYCLES)
    level_p, level_n = converter.sampled(times, signal_p, signal_n)
    codes = converter.convert(level_p, level_n, trim, rng)
    out["input_khz"] = frequency / 1e3
    out["sndr_db"] = sndr_db(codes, SPECTRUM_CYCLES)
    out["enob"] = (out["sndr_db"] - 1.76 + 1.0) / 6.02
    noiseless = converter.convert(level_p, level_n, trim)
    out["sndr_noiseless_db"] = sndr_db(noiseless, SPECTRUM_CYCLES)
    out.update(noise_budget(converter, trim, times, signal_p, signal_n, frequency))

    if workdir is not None:
        workdir = Path(workdir)
        np.savetxt(workdir / "model_linearity.csv", np.column_stack([np.arange(1, CODES - 1), dnl, inl, uncal_dnl]),
                   delimiter=",", header="code,dnl_lsb,inl_lsb,dnl_uncal_lsb", comments="", fmt=["%d", "%.5f", "%.5f", "%.5f"])
        np.savetxt(workdir / "model_spectrum.csv", np.column_stack([np.arange(SPECTRUM_SAMPLES // 2 + 1), spectrum_db(codes)]),
                   delimiter=",", header="bin,power_db", comments="", fmt=["%d", "%.3f"])
        np.savetxt(workdir / "model_trim.csv", np.column_stack([np.arange(SEARCH_CODES), table]),
                   delimiter=",", header="search_code,error_lsb", comments="", fmt=["%d", "%.5f"])
    return out


def input_gain(converter):
    """Differential top-plate voltage per volt of differential input, the mean of the sampled plates' weights."""
    trim = SIDE_TRIMS // 2
    return float((converter.p.weights[trim, list(SAMPLED_PLATES)].sum()
                  + converter.n.weights[trim, list(SAMPLED_PLATES)].sum()) / 2)


def noise_budget(converter, trim, times, signal_p, signal_n, frequency):
    """Each error of the spectrum alone, in uV rms at the input, in the lines of the noise budget."""
    lsb = converter.lsb
    gain = input_gain(converter)
    out = {"budget_quantization_uv": lsb / math.sqrt(12) * 1e6}
    out["budget_comparator_uv"] = converter.comparator.noise_v / gain * 1e6
    out["budget_ktc_uv"] = math.hypot(converter.ktc_v(converter.p), converter.ktc_v(converter.n)) / gain * 1e6

    # the sampling path: what is left of the held error once its part at the input frequency,
    # a plain delay and gain, is taken out
    level_p, level_n = converter.sampled(times, signal_p, signal_n)
    error = (level_p - level_n) - (signal_p(times) - signal_n(times))
    basis = np.column_stack([np.sin(2 * np.pi * frequency * times), np.cos(2 * np.pi * frequency * times),
                             np.ones_like(times)])
    fitted, *_ = np.linalg.lstsq(basis, error, rcond=None)
    out["budget_sampling_uv"] = float(np.sqrt(np.mean((error - basis @ fitted) ** 2))) * 1e6

    # static errors of the calibrated DAC and leakage, over the quantization of an ideal converter
    vdiff = signal_p(times) - signal_n(times)
    codes = converter.convert(signal_p(times), signal_n(times), trim)
    static = (codes + 0.5 - (CODES / 2 + vdiff / lsb)) * lsb
    static -= static.mean()
    power = max(0.0, float(np.mean(static ** 2)) - lsb ** 2 / 12)
    out["budget_static_uv"] = math.sqrt(power) * 1e6
    out["budget_total_uv"] = math.sqrt(sum(out[name] ** 2 for name in (
        "budget_quantization_uv", "budget_comparator_uv", "budget_ktc_uv", "budget_sampling_uv", "budget_static_uv")))
    return out


def run_seed():
    """The noise draws follow the run's mismatch seed; nominal runs have none and draw from seed 0."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 0
    if not text.isdigit():
        raise ModelError(f"SIGNOFF_SEED is not a count: {text!r}")
    return int(text)


def main():
    from jinbridge.parameters import ParameterError

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
        vref = float(os.environ["SIGNOFF_VREF"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model: environment: {error}", file=sys.stderr)
        return 2
    started = time.process_time()
    try:
        seed = run_seed()
        converter = converter_from_simulations(header, netlist, workdir, vref, temp_c)
        simulated = time.process_time()
        results = figures(converter, seed, workdir)
    except (ModelError, ParameterError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    print(f"model_cpu_s = {time.process_time() - simulated:.3g}", file=sys.stderr)
    print(f"python_cpu_s = {time.process_time() - started:.3g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
