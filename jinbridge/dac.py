"""The dac bench: bridge weight error of each trim code, on the transistor DAC with its drivers and reset gates.

Every side code gets one segment of a single transient. The top plates and bridge nodes are reset with
plate 5 at VREF and the LSB array (plates 0 to 4 and 11 to 13) at VSS. After the reset opens, plate 5
goes to VSS and the LSB array to VREF, so the top plate moves by the bridge weight error. Plate 5 then
returns to VREF alone, and that step is one MSB unit, 32 LSB, which scales the first. Both sides run at
once, each with its own top plate.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

SIDE_CODES = 16
SEARCH_CODES = 32
LSB_PER_UNIT = 32

LSB_ARRAY = (0, 1, 2, 3, 4, 11, 12, 13)
STEP_PLATE = 5

# segment timing, seconds
RESET = 40e-9
BEFORE_STEP = 10e-9
SETTLE = 20e-9
SEGMENT = RESET + BEFORE_STEP + 2 * SETTLE + 5e-9
# SAMPLE_TOP is high at the operating point, which needs the top plates held, and then low for
# a while, as the sequencer holds it after reset, so the reset gates' bootstrap is charged
PRECHARGE_START = 5e-9
PRECHARGE = 20e-9
EDGE = 0.1e-9

VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def split_trim(code):
    """Side codes of the 5-bit search code: the N side sits at the P side code or one above it."""
    if not 0 <= code < SEARCH_CODES:
        raise ValueError(f"search code {code} outside 0 to {SEARCH_CODES - 1}")
    p_side = code >> 1
    return p_side, min(SIDE_CODES - 1, p_side + (code & 1))


def side_errors(levels):
    """Weight error in LSB of each side code, from the three top-plate levels of its segment.

    levels maps a side code to (before, after the LSB-array step, after plate 5 returns).
    """
    errors = []
    for code in range(SIDE_CODES):
        if code not in levels:
            raise BenchError(f"side code {code} has no levels")
        before, stepped, returned = levels[code]
        unit = returned - stepped
        if not all(math.isfinite(v) for v in (before, stepped, returned)):
            raise BenchError(f"side code {code}: a level is not finite")
        if unit <= 0:
            raise BenchError(f"side code {code}: plate 5 moved the top plate by {unit:g} V, not up")
        errors.append(LSB_PER_UNIT * (stepped - before) / unit)
    return errors


def search_table(p_errors, n_errors):
    """Differential weight error of every 5-bit search code, the mean of the two sides' errors."""
    if len(p_errors) != SIDE_CODES or len(n_errors) != SIDE_CODES:
        raise BenchError(f"side tables of {len(p_errors)} and {len(n_errors)} codes, {SIDE_CODES} expected")
    table = []
    for code in range(SEARCH_CODES):
        p_side, n_side = split_trim(code)
        table.append((p_errors[p_side] + n_errors[n_side]) / 2)
    return table


def best_of(table):
    """Search code with the smallest |error|; the lower code wins a tie."""
    if not table:
        raise BenchError("empty table")
    return min(range(len(table)), key=lambda code: (abs(table[code]), code))


def table_figures(table):
    """Figures of a search table ordered from code 0 (least trim, heaviest LSB array).

    reach_light_lsb is the error at code 0. A drawn bridge that leaves the LSB array lighter by up to
    that many LSB moves every entry down by that amount, to first order, and code 0 still reaches
    the nominal weight. reach_heavy_lsb is minus the error at code 31, the same for a heavier array.
    A negative reach means the nominal weight is outside the table at that end.
    """
    if len(table) != SEARCH_CODES:
        raise BenchError(f"{len(table)} entries, {SEARCH_CODES} expected")
    if not all(math.isfinite(value) for value in table):
        raise BenchError("a table entry is not finite")
    steps = [abs(later - earlier) for earlier, later in zip(table, table[1:])]
    return {
        "step_max_lsb": max(steps),
        "reach_light_lsb": table[0],
        "reach_heavy_lsb": -table[-1],
        "span_lsb": max(table) - min(table),
        "best_code": best_of(table),
        "residue_lsb": abs(table[best_of(table)]),
    }


def parse_values(text):
    """Every 'name = number' line of an ngspice log, names in lower case; a name given twice is an error."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name = match.group(1).lower()
        if name in values:
            raise BenchError(f"{name} printed twice")
        values[name] = float(match.group(2))
    return values


def segment_times(code):
    start = PRECHARGE + code * SEGMENT
    release = start + RESET
    step = release + BEFORE_STEP
    back = step + SETTLE
    return {
        "start": start,
        "release": release,
        "before": step - 2e-9,
        "step": step,
        "stepped": back - 2e-9,
        "back": back,
        "returned": back + SETTLE - 2e-9,
    }


def pwl(changes):
    """PWL text of a 0/{vdd} logic line from its (time, level) changes, each edge EDGE long."""
    changes = list(changes)
    level = False
    if changes and changes[0][0] == 0:
        level = changes.pop(0)[1]
    parts = ["0", "{vdd}" if level else "0"]
    for when, high in changes:
        if high == level:
            continue
        parts += [f"{when:.6e}", "{vdd}" if level else "0", f"{when + EDGE:.6e}", "{vdd}" if high else "0"]
        level = high
    return "pwl(" + " ".join(parts) + ")"


def control_waves():
    """Logic levels of every driven control line, as lists of (time, level) changes."""
    waves = {}
    sample_top = [(0, True), (PRECHARGE_START, False)]
    plate5, lsb = [], []
    trims = {bit: [] for bit in range(4)}
    for code in range(SIDE_CODES):
        times = segment_times(code)
        sample_top += [(times["start"], True), (times["release"], False)]
        plate5 += [(times["start"], True), (times["step"], False), (times["back"], True)]
        lsb += [(times["start"], False), (times["step"], True)]
        for bit in range(4):
            trims[bit].append((times["start"], bool(code >> bit & 1)))
    waves["SAMPLE_TOP"] = sample_top
    for side in "PN":
        waves[f"DAC_{side}{STEP_PLATE}"] = plate5
        for plate in LSB_ARRAY:
            waves[f"DAC_{side}{plate}"] = lsb
        for bit in range(4):
            waves[f"TRIM{side}{bit}"] = trims[bit]
    return waves


def include_line(source, workdir, name):
    """An .include of a header or netlist given either as a path or as its text."""
    path = Path(source)
    if "\n" not in source and path.is_file():
        return f".include {path.resolve()}"
    if "\n" not in source:
        raise BenchError(f"{name}: no such file {source}")
    written = workdir / f"{name}.spice"
    written.write_text(source)
    return f".include {written}"


def bias_lines():
    """Supplies, the reference through its source resistance, and the bias cell that gives VCMT."""
    return [
        "* supplies, reference and the bias cell's VCMT at this corner",
        "vvdd VDD 0 {vdd}",
        "vvddb VDDB 0 {vdd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source VREF 50",
        "xbias VDDB 0 VREF VCMT pbias pcasc nbias ncasc bias",
        "* a starting guess for the bias outputs and VCMT: from zero, gmin and source stepping missed",
        "* the operating point of the sampler and dac decks at some mismatch draws",
        ".nodeset v(pbias)={vdd-0.44} v(pcasc)={vdd-0.74} v(nbias)=0.31 v(ncasc)=0.56 v(VCMT)=0.385",
    ]


def deck(header_line, netlist_line):
    waves = control_waves()
    stop = PRECHARGE + SIDE_CODES * SEGMENT
    lines = ["jinbridge dac trim sweep", header_line, netlist_line, ""]
    lines += [
        "* the bootstrap nodes of the reset gates have no dc path while SAMPLE_TOP is high; 35 fA",
        "* into a floating top plate moves it by under 1 uV in a segment",
        ".option rshunt=1e13",
        "",
    ]
    lines += bias_lines()
    lines += [
        "vinp inp_source 0 0.45",
        "vinn inn_source 0 0.45",
        "rinp inp_source VINP 100",
        "rinn inn_source VINN 100",
        "vlow code_low 0 0",
        "",
        "* controls",
    ]
    driven = {}
    for name, changes in waves.items():
        lines.append(f"v{name.lower()} {name} 0 {pwl(changes)}")
        driven[name] = name
    codes = []
    for side in "PN":
        codes += [driven.get(f"DAC_{side}{plate}", "code_low") for plate in range(14)]
    trims = [driven[f"TRIM{side}{bit}"] for side in "PN" for bit in range(4)]
    plates = [f"B{side}{plate}" for side in "PN" for plate in range(14)]
    gates = [f"{kind}{side}{bit}" for kind in ("TG", "TR") for side in "PN" for bit in range(4)]
    lines += [
        "",
        "* input gates stay open; the sampler's reset gates act",
        "xsampler VINP VINN " + " ".join(f"BP{k}" for k in range(5, 11)) + " "
        + " ".join(f"BN{k}" for k in range(5, 11)) + " TOPP TOPN XP XN VCMT code_low SAMPLE_TOP VDD 0 sampler",
        "xdrivers VREF " + " ".join(codes) + " " + " ".join(trims) + " code_low SAMPLE_TOP "
        + " ".join(plates) + " " + " ".join(gates) + " VDD 0 dac_drivers",
        "xarray TOPP TOPN XP XN " + " ".join(plates) + " " + " ".join(gates) + " VCMT 0 dac_array",
        "",
        "* comparator input estimate",
        "xloadp TOPP 0 cparasitic c=20f",
        "xloadn TOPN 0 cparasitic c=20f",
        "",
    ]
    for code in range(SIDE_CODES):
        times = segment_times(code)
        for side in "pn":
            for label in ("before", "stepped", "returned"):
                lines.append(f".meas tran {side}_{label}_{code:02d} find v(top{side}) at={times[label]:.6e}")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "save v(topp) v(topn)",
        f"tran 0.1n {stop:.6e}",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def levels_from(values, side):
    levels = {}
    for code in range(SIDE_CODES):
        names = [f"{side}_{label}_{code:02d}" for label in ("before", "stepped", "returned")]
        missing = [name for name in names if name not in values]
        if missing:
            raise BenchError(f"no value for {', '.join(missing)}")
        levels[code] = tuple(values[name] for name in names)
    return levels


def log_problem(log):
    """The first line of an ngspice log that voids the run, or None.

    Gmin stepping may fail on the way to an operating point that source stepping then finds, which
    is no failure; an operating point that no dc method finds falls back to a transient one.
    """
    for line in log.splitlines():
        lowered = line.lower().strip()
        if lowered.startswith("error") or "timestep too small" in lowered:
            return line.strip()
        if "source stepping failed" in lowered or "transient op" in lowered:
            return line.strip()
    return None


def simulate(header, netlist, workdir):
    """Runs the sweep in workdir and returns the P and N side error tables."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = deck(include_line(header, workdir, "header"), include_line(netlist, workdir, "netlist"))
    (workdir / "dac.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", "dac.sp"], cwd=workdir, capture_output=True, text=True, check=False
    )
    log = result.stdout + result.stderr
    (workdir / "dac.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {workdir / 'dac.log'}")
    problem = log_problem(log)
    if problem:
        raise BenchError(f"ngspice: {problem}")
    values = parse_values(log)
    return side_errors(levels_from(values, "p")), side_errors(levels_from(values, "n"))


def best_code(header, netlist, workdir):
    """Search code with the smallest differential weight error, from a simulation of its own in workdir."""
    p_errors, n_errors = simulate(header, netlist, workdir)
    return best_of(search_table(p_errors, n_errors))


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"dac: {missing} is not set", file=sys.stderr)
        return 2
    try:
        p_errors, n_errors = simulate(header, netlist, workdir)
        table = search_table(p_errors, n_errors)
        figures = table_figures(table)
    except (BenchError, OSError, ValueError) as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    for code, value in enumerate(p_errors):
        print(f"error_p{code:02d} = {value:.5f}")
    for code, value in enumerate(n_errors):
        print(f"error_n{code:02d} = {value:.5f}")
    for code, value in enumerate(table):
        print(f"error_c{code:02d} = {value:.5f}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
