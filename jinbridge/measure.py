"""Figures of the convert bench, from its waveforms."""

import numpy as np

from jinbridge.waveform import WaveformError, at, crossings, mean

FULL_SCALE = 1.8
LSB = FULL_SCALE / 1024
MIDCODE = 512
RAW_RANGE = (0, 127)


def strobe_times(time, valid, vdd):
    """Middle of each high pulse of a strobe; a pulse still high at the end is left out."""
    rises = crossings(time, valid, vdd / 2, "rise")
    falls = crossings(time, valid, vdd / 2, "fall")
    middles = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            middles.append((rise + later[0]) / 2)
    return np.array(middles)


def bus_value(time, bits, when, vdd):
    """Integer on a bus given least significant bit first, read at one instant."""
    value = 0
    for index, bit in enumerate(bits):
        level = at(time, bit, when)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise WaveformError(f"bit {index} sits at {level:.3f} V at {when * 1e9:.1f} ns, between the rails")
        value |= int(level > vdd / 2) << index
    return value


def ideal_code(vdiff):
    """Transition level of the ideal converter: the code is right when CODE + 0.5 equals this."""
    return MIDCODE + np.asarray(vdiff) / LSB


def ideal_codes(vdiff):
    """Codes of the ideal converter, floor(512 + Vdiff/LSB) clipped to 0 and 1023."""
    return np.clip(np.floor(ideal_code(vdiff)), 0, 2 * MIDCODE - 1).astype(int)


def ramp_error_lsb(codes, vdiffs):
    """Largest |CODE + 0.5 - (512 + Vdiff/LSB)| over the ramp; an ideal converter gives 0.5 at most."""
    codes = np.asarray(codes, dtype=float)
    vdiffs = np.asarray(vdiffs, dtype=float)
    if codes.size == 0 or codes.shape != vdiffs.shape:
        raise WaveformError(f"{codes.size} codes against {vdiffs.size} input samples")
    return float(np.max(np.abs(codes + 0.5 - ideal_code(vdiffs))))


def supply_power(time, supplies, start, stop):
    """Mean power over [start, stop] of (volts, current drawn from the source) pairs."""
    if not supplies:
        raise WaveformError("no supply to measure")
    return sum(mean(time, volts * drawn, start, stop) for volts, drawn in supplies)


def split_trim(code):
    """Side codes of the 5-bit search code: the N side may sit one above the P side."""
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0 to 31")
    p_side = code >> 1
    return p_side, min(15, p_side + (code & 1))


def trim_settled(cal_done_rose, code, best_code, raw_codes):
    """1 when calibration ended with both side codes strictly inside 0 to 15, within one of the best code, and no raw result hit an end."""
    if not cal_done_rose or code is None:
        return 0
    if any(raw in RAW_RANGE for raw in raw_codes):
        return 0
    if not all(1 <= side <= 14 for side in split_trim(code)):
        return 0
    return int(abs(code - best_code) <= 1)
