"""Parameters of the converter's error model, from short simulations of its blocks at one corner.

Every function writes its decks into a folder of its own under workdir, includes the header and the
netlist that it is given, and raises ParameterError when a simulation fails or a value is missing,
not finite or of the wrong sign. No value is ever replaced by a default.
"""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from jinbridge.dac import BenchError, bias_lines, include_line, log_problem, parse_values

PLATES = 14
SIDES = "pn"
SIDE_CODES = 16
NOMINAL_CODE = 8
FREQUENCY = 1e6

# comparator ramps, volts
WINDOW = 16e-3
QUICK_STEPS = (8, 8, 8, 3)
WIDE_STEPS = (8, 8, 13)
RESOLUTION = 0.1e-3
MARGIN_V = 1e-3
MARGIN_STEPS = 0.3
PERIOD = 62.5e-9
EDGE = 31.5e-9
PROBE = 30e-9

# sampler staircase, volts and seconds
INPUT_STEP = 0.1
INPUT_LEVELS = 10
STAIR = 120e-9
LEAD = 3
UNITS = {5: 1, 6: 2, 7: 4, 8: 8, 9: 16, 10: 1}
TEST_CURRENT = 2e-6

# leakage sweeps
SWEEP_LOW = -0.15
SWEEP_POINTS = 55


class ParameterError(RuntimeError):
    pass


def run(folder, name, text):
    """Runs one deck in folder and returns its log, which is kept there."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, check=False
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ParameterError(f"ngspice exited with {result.returncode}; see {folder / name}.log")
    problem = log_problem(log)
    if problem:
        raise ParameterError(f"{folder / name}.log: {problem}")
    return log


def values(log, names):
    """The named values of a log, each printed once and finite.

    Lines of other names are left alone, because .meas prints its own lines on every pass.
    """
    wanted = set(names)
    lines = [line for line in log.splitlines() if line.split("=", 1)[0].strip().lower() in wanted]
    try:
        found = parse_values("\n".join(lines))
    except (BenchError, ValueError) as error:
        raise ParameterError(f"unreadable value: {error}") from None
    missing = sorted(wanted - set(found))
    if missing:
        shown = ", ".join(missing[:5]) + (" and more" if len(missing) > 5 else "")
        raise ParameterError(f"no value for {shown}")
    bad = sorted(name for name in wanted if not math.isfinite(found[name]))
    if bad:
        raise ParameterError(f"value not finite: {', '.join(bad)}")
    return found


def positive(name, value):
    array = np.asarray(value, dtype=float)
    if not np.all(array > 0):
        raise ParameterError(f"{name}: a value is zero or negative")
    return value


def prepare(workdir, folder, header, netlist):
    path = Path(workdir) / folder
    path.mkdir(parents=True, exist_ok=True)
    try:
        return path, include_line(header, path, "header"), include_line(netlist, path, "netlist")
    except BenchError as error:
        raise ParameterError(str(error)) from None


def held_deck_head(title, header_line, netlist_line, options):
    """Title, includes and options of a deck that holds the array as after SAMPLE_TOP falls, with its bias."""
    lines = [title, header_line, netlist_line, ""] + options + [".csparam supply={vdd}", ""]
    return lines + bias_lines() + [""] + hold_lines() + [""]


def plate_names(side):
    return [f"B{side.upper()}{plate}" for plate in range(PLATES)]


def gate_names():
    return [f"{kind}{side}{bit}" for kind in ("TG", "TR") for side in "PN" for bit in range(4)]


def array_line():
    plates = plate_names("p") + plate_names("n")
    return "xarray TOPP TOPN XP XN " + " ".join(plates) + " " + " ".join(gate_names()) + " VCMT 0 dac_array"


def sampler_line():
    sampled = [f"B{side}{plate}" for side in "PN" for plate in range(5, 11)]
    return "xsampler VINP VINN " + " ".join(sampled) + " TOPP TOPN XP XN VCMT SAMPLE SAMPLE_TOP VDD 0 sampler"


def drivers_line(codes, plates):
    """dac_drivers with its 28 code inputs and 28 plate outputs as given, trims on TRIMP and TRIMN."""
    trims = [f"TRIM{side}{bit}" for side in "PN" for bit in range(4)]
    return (
        "xdrivers VREF " + " ".join(codes) + " " + " ".join(trims) + " SAMPLE SAMPLE_TOP "
        + " ".join(plates) + " " + " ".join(gate_names()) + " VDD 0 dac_drivers"
    )


def hold_lines():
    return [
        "* hold: input gates and reset gates off, as after SAMPLE_TOP falls",
        "vsample SAMPLE 0 0",
        "vsampletop SAMPLE_TOP 0 0",
        "vinp inp_source 0 0.45",
        "vinn inn_source 0 0.45",
        "rinp inp_source VINP 100",
        "rinn inn_source VINN 100",
    ]


def trim_sources(code):
    lines = []
    for side in "PN":
        for bit in range(4):
            level = "{vdd}" if code >> bit & 1 else "0"
            lines.append(f"vtrim{side.lower()}{bit} TRIM{side}{bit} 0 {level}")
    return lines


def gate_sources(code):
    """Trim gates at the levels that dac_drivers holds after SAMPLE_TOP falls: TG follows the bit, TR is off."""
    lines = []
    for side in "PN":
        for bit in range(4):
            level = "{vdd}" if code >> bit & 1 else "0"
            lines.append(f"vtg{side.lower()}{bit} TG{side}{bit} 0 {level}")
            lines.append(f"vtr{side.lower()}{bit} TR{side}{bit} 0 0")
    return lines


def set_gates(code):
    return [
        f"alter vtg{side}{bit} dc = {'supply' if code >> bit & 1 else '0'}" for side in "pn" for bit in range(4)
    ]


def array_deck(header_line, netlist_line):
    lines = held_deck_head(
        "jinbridge array weights and node capacitances in hold", header_line, netlist_line,
        ["* every operating point needs gmin stepping, so the direct attempt is skipped", ".option noopiter"],
    )
    lines += ["* trim gates, altered for each row; the drivers' own operating point took ten times longer"]
    lines += gate_sources(NOMINAL_CODE) + [""]
    lines.append("* plates")
    for side in SIDES:
        for plate, name in enumerate(plate_names(side)):
            lines.append(f"vb{side}{plate} {name} 0 dc 0 ac 0")
    lines += [
        "",
        "* the held nodes keep VCMT at dc; at 1 MHz 1 GOhm is 3e-5 of a top plate's admittance, and in",
        "* quadrature with it",
        "rtopp TOPP VCMT 1e9",
        "rtopn TOPN VCMT 1e9",
        "rxp XP VCMT 1e9",
        "rxn XN VCMT 1e9",
        "",
        "* test currents into the held nodes; the N side runs in quadrature, so both sides share a run",
        "itopp 0 TOPP dc 0 ac 0",
        "itopn 0 TOPN dc 0 ac 0 90",
        "ixp 0 XP dc 0 ac 0",
        "ixn 0 XN dc 0 ac 0",
        "",
        sampler_line(),
        array_line(),
        "",
        "* comparator input estimate",
        "xloadp TOPP 0 cparasitic c=20f",
        "xloadn TOPN 0 cparasitic c=20f",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "",
        "* A current into the top plate returns through each plate source in proportion to that plate's",
        "* weight, because the network is reciprocal, so one run gives a whole row.",
        "alter @itopp[acmag] = 1",
        "alter @itopn[acmag] = 1",
    ]
    for code in range(SIDE_CODES):
        lines += [""] + set_gates(code)
        # the same for a current into the bridge node gives the bridge node's row
        for label, on, off in (("weight", "top", "x"), ("xweight", "x", "top")):
            lines += [f"alter @i{on}p[acmag] = 1", f"alter @i{on}n[acmag] = 1", f"alter @i{on}n[acphase] = 90",
                      f"alter @i{off}p[acmag] = 0", f"alter @i{off}n[acmag] = 0"]
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            for plate in range(PLATES):
                lines += [
                    f"let {label}_p_{code:02d}_{plate:02d} = real(i(vbp{plate}))",
                    f"let {label}_n_{code:02d}_{plate:02d} = imag(i(vbn{plate}))",
                ]
            lines += [f"print {label}_{side}_{code:02d}_{plate:02d}" for side in SIDES for plate in range(PLATES)]
            lines.append("destroy")
    lines += ["alter @itopp[acmag] = 0", "alter @itopn[acmag] = 0", "alter @ixp[acmag] = 0", "alter @ixn[acmag] = 0",
              ""] + set_gates(NOMINAL_CODE)
    for side in SIDES:
        for source, probes in (
            (f"itop{side}", [(f"top_{side}", f"top{side}")]),
            (f"ix{side}", [(f"x_{side}", f"x{side}"), (f"xtop_{side}", f"top{side}")]),
        ):
            lines += ["", f"alter @{source}[acmag] = 1", f"alter @{source}[acphase] = 0"]
            lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
            for label, node in probes:
                lines += [f"let {label}_re = real(v({node}))", f"let {label}_im = imag(v({node}))"]
                lines += [f"print {label}_re", f"print {label}_im"]
            lines += ["destroy", f"alter @{source}[acmag] = 0"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def array_names():
    names = [
        f"{label}_{side}_{code:02d}_{plate:02d}"
        for label in ("weight", "xweight")
        for side in SIDES
        for code in range(SIDE_CODES)
        for plate in range(PLATES)
    ]
    for side in SIDES:
        names += [f"{label}_{side}_{part}" for label in ("top", "x", "xtop") for part in ("re", "im")]
    return names


def capacitance(impedance):
    return (1 / impedance).imag / (2 * math.pi * FREQUENCY)


def array_from_log(log):
    found = values(log, array_names())
    result = {}
    for side in SIDES:
        weights = np.array(
            [[found[f"weight_{side}_{code:02d}_{plate:02d}"] for plate in range(PLATES)] for code in range(SIDE_CODES)]
        )
        x_weights = np.array(
            [[found[f"xweight_{side}_{code:02d}_{plate:02d}"] for plate in range(PLATES)] for code in range(SIDE_CODES)]
        )
        impedance = {
            label: complex(found[f"{label}_{side}_re"], found[f"{label}_{side}_im"]) for label in ("top", "x", "xtop")
        }
        if any(value == 0 for value in impedance.values()):
            raise ParameterError(f"side {side}: a node voltage of zero")
        result[side] = {
            "weights": positive(f"side {side} weights", weights),
            "x_weights": positive(f"side {side} bridge-node weights", x_weights),
            "top_farad": positive(f"side {side} top_farad", capacitance(impedance["top"])),
            "x_to_top": positive(f"side {side} x_to_top", (impedance["xtop"] / impedance["top"]).real),
            "x_farad": positive(f"side {side} x_farad", capacitance(impedance["x"])),
        }
    return result


def array(header, netlist, workdir):
    folder, header_line, netlist_line = prepare(workdir, "array", header, netlist)
    return array_from_log(run(folder, "array", array_deck(header_line, netlist_line)))


class Ramp:
    """One pass of the comparator input: an upward ramp from low to high in steps decisions and, when
    two_way, a downward one over the down window. The input passes anchor k at set edge k."""

    def __init__(self, low, high, steps, two_way=False, down=None):
        self.low, self.high, self.steps, self.two_way = low, high, steps, two_way
        self.down_low, self.down_high = down if down else (low, high)
        self.bottom = min(low, self.down_low) - MARGIN_V
        self.top = max(high, self.down_high) + MARGIN_V

    def step(self):
        return (self.high - self.low) / self.steps

    def down_step(self):
        return (self.down_high - self.down_low) / self.steps

    def anchors(self):
        anchors = [self.bottom, self.bottom]
        anchors += [self.low + self.step() * k for k in range(self.steps + 1)] + [self.top]
        if self.two_way:
            anchors += [self.down_high - self.down_step() * k for k in range(self.steps + 1)] + [self.bottom]
        return anchors


def trips(ramp, decisions):
    """Trip points of a pass from the decision after each set edge (True for high).

    The first decision follows the operating point and is not read.
    """
    steps = ramp.steps
    if len(decisions) != len(ramp.anchors()):
        raise ParameterError(f"{len(decisions)} decisions for a pass of {len(ramp.anchors())}")
    up = decisions[2:3 + steps]
    if decisions[1] or up[0]:
        raise ParameterError(f"upward trip at or below {ramp.low * 1e3:.4f} mV, outside the window")
    if not decisions[3 + steps]:
        raise ParameterError(f"no upward trip up to {ramp.top * 1e3:.4f} mV, outside the window")
    if True not in up:
        raise ParameterError(
            f"upward trip between {ramp.high * 1e3:.4f} and {ramp.top * 1e3:.4f} mV, outside the window"
        )
    found = {"trip_up": ramp.low + ramp.step() * (up.index(True) - 0.5)}
    if ramp.two_way:
        down = decisions[4 + steps:5 + 2 * steps]
        if not down[0]:
            raise ParameterError(f"downward trip at or above {ramp.down_high * 1e3:.4f} mV, outside the window")
        if decisions[5 + 2 * steps]:
            raise ParameterError(f"no downward trip down to {ramp.bottom * 1e3:.4f} mV, outside the window")
        if False not in down:
            raise ParameterError(
                f"downward trip between {ramp.down_low * 1e3:.4f} and {ramp.bottom * 1e3:.4f} mV, outside the window"
            )
        found["trip_down"] = ramp.down_high - ramp.down_step() * (down.index(False) - 0.5)
    return found


def narrowed(ramp, found, steps, two_way):
    """The next pass spans one step of this one around each trip point, widened on both sides."""
    reach = (0.5 + MARGIN_STEPS) * ramp.step()
    up = (found["trip_up"] - reach, found["trip_up"] + reach)
    down = up
    if "trip_down" in found:
        reach = (0.5 + MARGIN_STEPS) * ramp.down_step()
        down = (found["trip_down"] - reach, found["trip_down"] + reach)
    return Ramp(up[0], up[1], steps, two_way, down)


def offset_deck(header_line, netlist_line, ramp):
    anchors = ramp.anchors()
    points = [f"0 {anchors[0]:.9e}"]
    points += [f"{EDGE + index * PERIOD:.9e} {value:.9e}" for index, value in enumerate(anchors) if index > 0]
    stop = EDGE + len(anchors) * PERIOD
    lines = ["jinbridge comparator decisions along an input ramp", header_line, netlist_line, ""]
    lines += [
        "* a 10 TOhm shunt on every node keeps the solver off a vanishing timestep near the set edges",
        ".option rshunt=1e13",
        ".csparam supply={vdd}",
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "vref vref 0 {vref}",
        "xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias",
        "",
        "vdiff diff 0 pwl(" + " ".join(points) + ")",
        "bp src_p 0 v=v(vcmt)+v(diff)/2",
        "bn src_n 0 v=v(vcmt)-v(diff)/2",
        "rsp src_p topp 100",
        "rsn src_n topn 100",
        "",
        "* stands for the array's top plate",
        "xctp topp 0 cap_cmim w=58.9u l=58.9u",
        "xctn topn 0 cap_cmim w=58.9u l=58.9u",
        "",
        "vset set_src 0 pulse(0 {vdd} 31.25n 0.5n 0.5n 30.75n 62.5n)",
        "rset set_src latch_set 100",
        "",
        "xpre topp topn outp outn equalize pbias pcasc nbias ncasc vdd 0 preamp",
        "xlatch outp outn latch_set decision equalize vdd 0 latch",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save v(decision)",
        "* a largest step of 2 ns gave the trip points of 1 ns at every corner and two seeds",
        f"tran 1n {stop:.9e} 0 2n",
        "print supply",
    ]
    for index in range(len(anchors)):
        lines.append(f"meas tran decision_{index:02d} find v(decision) at={EDGE + index * PERIOD + PROBE:.9e}")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions_from_log(log, ramp):
    count = len(ramp.anchors())
    found = values(log, ["supply"] + [f"decision_{index:02d}" for index in range(count)])
    half = found["supply"] / 2
    return [found[f"decision_{index:02d}"] > half for index in range(count)]


def offset_search(decide):
    """Offset and memory from passes of ramps; decide(ramp) returns the decision at each anchor.

    The first passes ramp upward alone, and the last one ramps both ways over one step around the
    trip point. When the downward trip lies outside that window, the search starts again with
    two-way ramps.
    """
    ramp = Ramp(-WINDOW, WINDOW, QUICK_STEPS[0])
    found = trips(ramp, decide(ramp))
    for index, steps in enumerate(QUICK_STEPS[1:], start=2):
        ramp = narrowed(ramp, found, steps, two_way=index == len(QUICK_STEPS))
        if not ramp.two_way:
            found = trips(ramp, decide(ramp))
            continue
        try:
            found = trips(ramp, decide(ramp))
        except ParameterError:
            found = None
    if found is None:
        ramp = Ramp(-WINDOW, WINDOW, WIDE_STEPS[0], two_way=True)
        found = trips(ramp, decide(ramp))
        for steps in WIDE_STEPS[1:]:
            ramp = narrowed(ramp, found, steps, two_way=True)
            found = trips(ramp, decide(ramp))
    for step in (ramp.step(), ramp.down_step()):
        if not 0 < step <= RESOLUTION:
            raise ParameterError(f"comparator ramp step {step:g} V, not within 0 to {RESOLUTION:g} V")
    return {
        "offset_v": (found["trip_up"] + found["trip_down"]) / 2,
        "memory_v": (found["trip_up"] - found["trip_down"]) / 2,
    }


def noise_deck(header_line, netlist_line):
    title = "jinbridge comparator noise, preamplifier with its bias, the array and the latch load"
    lines = [title, header_line, netlist_line, ""]
    lines += [
        "vdd vdd 0 {vdd}",
        "vddb vddb 0 {vdd}",
        "vref vref 0 {vref}",
        "xbias vddb 0 vref vcmt pbias pcasc nbias ncasc bias",
        "",
        "vin drive 0 dc 0 ac 1",
        "bp src_p 0 v=v(vcmt)+v(drive)/2",
        "bn src_n 0 v=v(vcmt)-v(drive)/2",
        "rsp src_p topp 100",
        "rsn src_n topn 100",
        "",
        "* the array in the first bit trial: P at code 512, N complementary, plate 4 at its sampling",
        "* code; every trim bit is set and the bridge nodes are left on their capacitors alone, because",
        "* a node held only by an off gate stopped the operating point",
        "vlow low 0 0",
        "vhigh high 0 {vdd}",
        "xarray topp topn xp xn",
        "+ low low low low vref low low low low vref low low low low",
        "+ low low low low vref vref vref vref vref low low low low low",
        "+ high high high high high high high high",
        "+ low low low low low low low low vcmt 0 dac_array",
        "",
        "* latch held in reset, as while the preamplifier settles",
        "vset latch_set 0 0",
        "xpre topp topn outp outn equalize pbias pcasc nbias ncasc vdd 0 preamp",
        "xlatch outp outn latch_set decision equalize vdd 0 latch",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "noise v(outp, outn) vin dec 20 1k 1G",
        "ac dec 10 1k 1G",
        "let output_noise = noise2.onoise_total",
        "let response = mag(v(outp) - v(outn))",
        "let gain = response[0]",
        "print output_noise",
        "print gain",
        "quit 0",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def noise_from_log(log):
    found = values(log, ["output_noise", "gain"])
    positive("preamplifier gain", found["gain"])
    positive("output noise", found["output_noise"])
    # a .noise estimate: devices are silent in transient, and ngspice has no periodic noise analysis
    return {"noise_v": found["output_noise"] / found["gain"], "gain": found["gain"]}


def comparator(header, netlist, workdir):
    folder, header_line, netlist_line = prepare(workdir, "comparator", header, netlist)
    passes = []

    def decide(ramp):
        name = f"offset_{len(passes)}"
        passes.append(name)
        return decisions_from_log(run(folder, name, offset_deck(header_line, netlist_line, ramp)), ramp)

    result = offset_search(decide)
    result.update(noise_from_log(run(folder, "noise", noise_deck(header_line, netlist_line))))
    return result


def input_levels():
    return np.arange(INPUT_LEVELS) * INPUT_STEP


def sampler_deck(header_line, netlist_line, stair=STAIR, largest_step=1e-9):
    """Input staircase through the gates into their plates; level k holds from k + LEAD - 1 to k + LEAD stairs."""
    levels = input_levels()
    points = ["0 0"]
    for index in range(1, INPUT_LEVELS):
        start = (index + LEAD - 1) * stair
        points += [f"{start:.6e} {levels[index - 1]:g}", f"{start + 1e-9:.6e} {levels[index]:g}"]
    stop = (INPUT_LEVELS + LEAD - 1) * stair
    lines = ["jinbridge sampler on-resistance across the input range", header_line, netlist_line, ""]
    lines += [
        "* the bootstrap nodes of the reset gates have no dc path while SAMPLE_TOP is high",
        ".option rshunt=1e13",
        "",
    ]
    lines += bias_lines()
    lines += [
        "",
        "* the drop across the gates settles for about 100 ns after each step of the input",
        "vinp inp_source 0 pwl(" + " ".join(points) + ")",
        "vinn inn_source 0 0.45",
        "rinp inp_source VINP 100",
        "rinn inn_source VINN 100",
        "",
        "* the bootstrap charges while SAMPLE is low, then the gates track with the top plates held",
        "vsample SAMPLE 0 pwl(0 0 20n 0 20.1n {vdd})",
        "vsampletop SAMPLE_TOP 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})",
        "",
        "* test current into each plate, the same for every unit, so equal R*C gives equal drops",
    ]
    for plate, units in UNITS.items():
        lines.append(f"ip{plate} 0 BP{plate} pwl(0 0 30n 0 31n {units * TEST_CURRENT:g})")
    plates = []
    for side in "PN":
        plates += [f"B{side}{plate}" if plate in UNITS else "VREF" if plate == 4 else "0" for plate in range(PLATES)]
    gates = ["0"] * 8 + ["SAMPLE_TOP"] * 8
    lines += [
        "",
        sampler_line(),
        "* Sampling code: plate 4 at VREF, the rest at VSS, and the idle trim capacitors reset with the",
        "* top plates. The drivers are left out, because with them every level read 0.13 to 0.17 Ohm",
        "* lower and the run took four times longer.",
        "xarray TOPP TOPN XP XN " + " ".join(plates) + " " + " ".join(gates) + " VCMT 0 dac_array",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "save v(vinp) " + " ".join(f"v(bp{plate})" for plate in UNITS),
        f"tran {largest_step:g} {stop:.6e} 0 {largest_step:g}",
    ]
    for index in range(INPUT_LEVELS):
        when = (index + LEAD) * stair - 2e-9
        lines.append(f"meas tran input_{index:02d} find v(vinp) at={when:.6e}")
        for plate in UNITS:
            lines.append(f"meas tran plate_{index:02d}_{plate:02d} find v(bp{plate}) at={when:.6e}")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sampler_names():
    names = []
    for index in range(INPUT_LEVELS):
        names.append(f"input_{index:02d}")
        names += [f"plate_{index:02d}_{plate:02d}" for plate in UNITS]
    return names


def sampler_from_log(log):
    found = values(log, sampler_names())
    inputs, resistances = [], []
    for index in range(INPUT_LEVELS):
        level = found[f"input_{index:02d}"]
        conductance = 0.0
        for plate, units in UNITS.items():
            drop = found[f"plate_{index:02d}_{plate:02d}"] - level
            if not drop > 0:
                raise ParameterError(f"input level {index}: plate {plate} sits {drop:g} V from the input, not above it")
            conductance += units / drop
        inputs.append(level)
        resistances.append(1 / (TEST_CURRENT * conductance))
    inputs = np.array(inputs)
    if np.any(np.diff(inputs) <= 0):
        raise ParameterError("the input levels do not rise")
    return {"input_v": inputs, "ron_ohm": positive("ron_ohm", np.array(resistances))}


def sampler(header, netlist, workdir):
    folder, header_line, netlist_line = prepare(workdir, "sampler", header, netlist)
    return sampler_from_log(run(folder, "sampler", sampler_deck(header_line, netlist_line)))


def leakage_deck(header_line, netlist_line):
    lines = held_deck_head(
        "jinbridge leakage into the held top plate and bridge node", header_line, netlist_line,
        ["* the cold corner leaks a few pA, which the default abstol of 1 pA would blur", ".option abstol=1e-16"],
    )
    lines += ["vlow code_low 0 0", "vhigh code_high 0 {vdd}", ""]
    lines += [f"* trim code {NOMINAL_CODE} on both sides"] + trim_sources(NOMINAL_CODE)
    lines += [
        "",
        "* every held node is forced; the one swept carries the leakage, the others only keep the",
        "* operating point off floating nodes and share no dc path with it",
        "vtopp TOPP 0 0.35",
        "vxp XP 0 0.35",
        "vtopn TOPN 0 0.35",
        "vxn XN 0 0.35",
        "",
        sampler_line(),
        "* the trial code of a full-scale input, as in the hold of the lowest top plate",
        drivers_line(
            ["code_low"] * 4 + ["code_high"] + ["code_low"] * 4 + ["code_high"] + ["code_low"] * 4
            + ["code_low"] * 4 + ["code_high"] * 5 + ["code_low"] * 5,
            plate_names("p") + plate_names("n"),
        ),
        array_line(),
        "xloadp TOPP 0 cparasitic c=20f",
        "xloadn TOPN 0 cparasitic c=20f",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "print supply",
        f"let sweep_step = (supply - ({SWEEP_LOW:g})) / {SWEEP_POINTS - 1}",
        f"let sweep_stop = supply + sweep_step / 4",
    ]
    for label, source, node in (("top", "vtopp", "topp"), ("x", "vxp", "xp")):
        lines += [
            f"dc {source} {SWEEP_LOW:g} $&sweep_stop $&sweep_step",
            "let point = 0",
            f"let count = length(v({node}))",
            "let vcmt_level = v(vcmt)[0]",
            "print vcmt_level",
            f"let {label}_points = count",
            f"print {label}_points",
            "while point < count",
            f"  let level = v({node})[point]",
            f"  let current = i({source})[point]",
            f'  echo "{label}_v_$&point = $&level"',
            f'  echo "{label}_a_$&point = $&current"',
            "  let point = point + 1",
            "end",
            "destroy",
        ]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_from_log(log):
    counts = values(log, ["supply", "top_points", "x_points"])
    supply = counts["supply"]
    levels = [float(level) for level in re.findall(r"^vcmt_level\s*=\s*(\S+)\s*$", log, re.MULTILINE)]
    if len(levels) != 2 or not all(0.2 < level < supply / 2 for level in levels):
        raise ParameterError(f"VCMT of the two sweeps: {levels}, two levels from 0.2 V to half the supply expected")
    result = {"vcmt_v": levels[0]}
    for label in ("top", "x"):
        count = counts[f"{label}_points"]
        if count != SWEEP_POINTS:
            raise ParameterError(f"{label} sweep has {count:g} points, {SWEEP_POINTS} expected")
        names = [f"{label}_{kind}_{point}" for kind in ("v", "a") for point in range(SWEEP_POINTS)]
        found = values(log, names)
        levels = np.array([found[f"{label}_v_{point}"] for point in range(SWEEP_POINTS)])
        currents = np.array([found[f"{label}_a_{point}"] for point in range(SWEEP_POINTS)])
        if np.any(np.diff(levels) <= 0):
            raise ParameterError(f"{label} sweep does not rise")
        if abs(levels[0] - SWEEP_LOW) > 1e-3 or abs(levels[-1] - supply) > 1e-3:
            raise ParameterError(
                f"{label} sweep runs from {levels[0]:g} to {levels[-1]:g} V, not {SWEEP_LOW:g} to {supply:g} V"
            )
        result[f"{label}_v"] = levels
        result[f"{label}_a"] = currents
    return result


def leakage(header, netlist, workdir):
    folder, header_line, netlist_line = prepare(workdir, "leakage", header, netlist)
    return leakage_from_log(run(folder, "leakage", leakage_deck(header_line, netlist_line)))
