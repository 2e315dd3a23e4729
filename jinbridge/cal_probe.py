"""The cal_probe bench: two calibration pairs of the whole converter with the trim held by the bench.

The sequencer runs its bias wait and the first two calibration trials with one pair each, while the
bench holds the search code at HELD[0] for the first pair and at HELD[1] for the second. Each pair
reads the bridge weight error of its held code, which is compared with the dac bench's table at the
same corner.
"""

import sys
from pathlib import Path

from jinbridge import convert, dac, measure
from jinbridge.waveform import WaveformError, crossings, need

HELD = (8, 24)
STROBE = "v(cal_valid)"
PAIR_CYCLES = 2 * convert.CAL_CONVERSION
QUARTERS_PER_LSB = 4


def first_calibration_cycle():
    return convert.first_release_cycle() + convert.SYNC_CYCLES + convert.BIAS_WAIT


def schedule():
    """(time, search code) the bench holds; the second code takes over in period 0 of the second pair."""
    second = convert.rising_edge(first_calibration_cycle() + PAIR_CYCLES) + convert.PERIOD / 4
    return [(0.0, HELD[0]), (second, HELD[1])]


def stop_time():
    return convert.rising_edge(first_calibration_cycle() + len(HELD) * PAIR_CYCLES) + 2 * convert.PERIOD


def pair_error_lsb(first, second):
    """Bridge weight error of one pair of raw results in LSB of 32-code weight.

    Each raw result truncates its quarter-unit balance, so its centre is half a quarter unit higher;
    the two sides each read four quarter units for every LSB of error.
    """
    for raw in (first, second):
        if not 0 <= raw <= 127:
            raise ValueError(f"raw result {raw} outside 0 to 127")
    return (first + second + 1 - 128) / (2 * QUARTERS_PER_LSB)


def raw_results(waves, vdd):
    time = waves["time"]
    code_bits = need(waves, *[f"v(code{i})" for i in range(10)])
    (strobe,) = need(waves, STROBE)
    results = []
    for when in measure.strobe_times(time, strobe, vdd):
        word = measure.bus_value(time, code_bits, when, vdd)
        results.append(("p" if word & 0x80 else "n", word & 0x7F))
    return results


def figures(results, table):
    """Per-pair readings against the table, and the largest difference."""
    if len(results) != 2 * len(HELD):
        raise convert.BenchError(f"{len(results)} raw results, {2 * len(HELD)} expected")
    out = {}
    worst = 0.0
    for index, code in enumerate(HELD):
        (side_a, first), (side_b, second) = results[2 * index], results[2 * index + 1]
        if {side_a, side_b} != {"p", "n"}:
            raise convert.BenchError(f"pair {index} resolved on sides {side_a} and {side_b}")
        reading = pair_error_lsb(first, second)
        out[f"held{index}_code"] = code
        out[f"held{index}_{side_a}res"] = first
        out[f"held{index}_{side_b}res"] = second
        out[f"held{index}_read_lsb"] = reading
        out[f"held{index}_table_lsb"] = table[code]
        worst = max(worst, abs(reading - table[code]))
    out["reading_error_lsb"] = worst
    return out


def main():
    try:
        header, netlist, workdir, vdd, vref = convert.environment()
    except KeyError as missing:
        print(f"cal_probe: {missing} is not set", file=sys.stderr)
        return 2
    root = Path.cwd()
    try:
        cosim = convert.sequencer(root)
        table = convert.trim_table(header, netlist, workdir / "trim")
        wanted = [f"v(code{i})" for i in range(10)] + [STROBE, "v(cal_done)"]
        text = convert.deck(header, netlist, root, cosim, vdd, vref, stop_time(), wanted, held_trim=schedule())
        waves = convert.simulate(workdir, text)
        if crossings(waves["time"], waves["v(cal_done)"], vdd / 2, "rise").size:
            raise convert.BenchError("CAL_DONE rose within two trials")
        results = figures(raw_results(waves, vdd), table)
    except (convert.BenchError, dac.BenchError, WaveformError, ValueError, OSError) as error:
        print(f"cal_probe: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
