"""The sequencer through the stock OpenROAD flow, then routing, antenna and timing checks of the result."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "jinbridge_sar"
PLATFORM = "ihp-sg13g2"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "jinbridge_sar.sdc"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DERATE = 0.05
NUM_CORES = 2
FLOW_TIMEOUT_S = 1800
FINAL_FILES = ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef")
# make's own settings from a calling make would leak its jobserver into the flow
MAKE_SETTINGS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def route_drc_count(report, log):
    """Violations of the final detailed route, from its report and its log, which must agree."""
    entries = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not re.match(r"^\s+(srcs:|bbox = )", line):
            raise FlowError(f"unexpected line in the route DRC report: {line!r}")
    totals = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not totals:
        raise FlowError("the route log gives no number of violations")
    if int(totals[-1]) != entries:
        raise FlowError(f"the route log gives {totals[-1]} violations but its report lists {entries}")
    return entries


def gds_drc_count(database, log):
    """Markers in the KLayout result database, which must agree with the deck's own total."""
    totals = re.findall(r"^Number of DRC errors: (\d+)\s*$", log, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"expected one DRC total from KLayout, found {len(totals)}")
    try:
        root = ElementTree.fromstring(database)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout result database does not parse: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the KLayout result database has no item list")
    markers = len(items.findall("item"))
    if markers != int(totals[0]):
        raise FlowError(f"KLayout counted {totals[0]} DRC errors but its database lists {markers}")
    return markers


def antenna_counts(text):
    """Net and pin violations of one check_antennas run."""
    counts = {}
    for code, kind in (("ANT-0002", "net"), ("ANT-0001", "pin")):
        found = re.findall(rf"^\[INFO {code}\] Found (\d+) {kind} violations\.\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one count of antenna {kind} violations, found {len(found)}")
        counts[kind] = int(found[0])
    return counts


def section(text, name):
    """Lines printed between the markers 'NAME begin' and 'NAME end'."""
    match = re.search(rf"^{name} begin\n(.*?)^{name} end$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise FlowError(f"the report has no complete {name} section")
    return [line for line in match.group(1).splitlines() if line.strip()]


def worst_slack(text, kind):
    """The one 'worst slack max|min X' line, which must be a finite number."""
    values = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one worst {kind} slack, found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise FlowError(f"worst {kind} slack is not a number: {values[0]!r}")
    value = float(values[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"worst {kind} slack {values[0]} means no constrained path")
    return value


def electrical_violations(text):
    """Pins over a Liberty or SDC limit of slew, capacitance or fanout, as (check, pin) pairs."""
    found = set()
    check = None
    for line in section(text, "electrical"):
        heading = re.fullmatch(r"max (slew|capacitance|fanout)", line.strip())
        if heading:
            check = heading.group(1)
        elif re.match(r"^Pin\s+Limit\s", line) or re.fullmatch(r"-+", line.strip()):
            continue
        elif check and re.match(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \(VIOLATED\)$", line):
            found.add((check, line.split()[0]))
        else:
            raise FlowError(f"unexpected line in the electrical check: {line!r}")
    return found


def corner_report(text):
    """Setup slack, hold slack and electrical violations of one corner's report, which must be clean."""
    problems = [line for line in text.splitlines() if re.match(r"^(Error|Warning)\b", line)]
    if problems:
        raise FlowError("the timer complained:\n" + "\n".join(problems))
    unchecked = section(text, "check_setup")
    if unchecked:
        raise FlowError("the constraints leave paths unchecked:\n" + "\n".join(unchecked))
    return worst_slack(text, "max"), worst_slack(text, "min"), electrical_violations(text)


def layout_figures(text):
    """Cell count and die size printed by the layout script."""
    figures = {}
    for name in ("cells", "fill_cells", "die_width_um", "die_height_um"):
        values = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one '{name}' line from the layout script, found {len(values)}")
        figures[name] = float(values[0])
    if figures["cells"] <= 0 or figures["die_width_um"] <= 0 or figures["die_height_um"] <= 0:
        raise FlowError("the layout script read an empty design")
    return figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise FlowError(f"{name} is not installed")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file() or not (Path(home) / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"FLOW_HOME ({home or 'unset'}) holds no stock flow with the {PLATFORM} platform")
    return Path(home)


def liberty(corner):
    kit = os.environ.get("PDK_ROOT", "")
    path = Path(kit) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]
    if not kit or not path.is_file():
        raise FlowError(f"no {corner} Liberty at {path}")
    return path


def run_flow(work):
    """The stock flow from synthesis to 6_final, from scratch; returns the results folder and times."""
    home = flow_home()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    environment = {key: value for key, value in os.environ.items() if key not in MAKE_SETTINGS}
    command = [
        "make", "-f", str(home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", "finish",
    ]
    log = work / "flow.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=work, env=environment, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {FLOW_TIMEOUT_S} s; see {log}") from None
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-30:])
        raise FlowError(f"the flow exited with {result.returncode}; see {log}\n{tail}")
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in FINAL_FILES:
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise FlowError(f"the flow wrote no {name}")
    return results, wall, cpu


def read(path, what):
    if not path.is_file():
        raise FlowError(f"no {what} at {path}")
    return path.read_text(errors="replace")


def check_layout(work, results):
    """Antenna check and cell count on the final database."""
    script = work / "layout.tcl"
    script.write_text(f"""read_db {results / '6_final.odb'}
check_antennas -report_file {work / 'antennas.rpt'}

set block [ord::get_db_block]
set cells 0
set fill 0
foreach instance [$block getInsts] {{
    if {{[[$instance getMaster] isFiller]}} {{
        incr fill
    }} else {{
        incr cells
    }}
}}
set die [$block getDieArea]
set unit [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts "fill_cells = $fill"
puts "die_width_um = [expr {{double([$die dx]) / $unit}}]"
puts "die_height_um = [expr {{double([$die dy]) / $unit}}]"
""")
    text = run_tool([tool("openroad"), "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                    work / "layout.log", work)
    return antenna_counts(text), layout_figures(text)


def check_gds(work, results):
    """The flow's KLayout rule deck on the final GDS, on one thread."""
    deck = flow_home() / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
    if not deck.is_file():
        raise FlowError(f"no KLayout rule deck at {deck}")
    database = work / "gds_drc.lyrdb"
    # Density rules are left out, because they apply to the whole chip, whose fill covers this
    # block too.
    command = [tool("klayout"), "-b", "-r", str(deck), "-rd", f"in_gds={results / '6_final.gds'}",
               "-rd", f"report_file={database}", "-rd", "densityRules=false", "-rd", "threads=1"]
    log = run_tool(command, work / "gds_drc.log", work)
    return gds_drc_count(read(database, "KLayout result database"), log)


def check_timing(work, results, corner):
    """Setup and hold slack at one corner, alone in its session, with the derate on cells and nets."""
    script = work / f"timing_{corner}.tcl"
    script.write_text(f"""read_liberty {liberty(corner)}
read_verilog {results / '6_final.v'}
link_design {DESIGN}
read_sdc {SDC}
read_spef {results / '6_final.spef'}
set_propagated_clock [all_clocks]
set_timing_derate -cell_delay -net_delay -early {1 - DERATE:.2f}
set_timing_derate -cell_delay -net_delay -late {1 + DERATE:.2f}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_checks -path_delay max -group_path_count 5 -fields {{slew cap fanout}}
report_checks -path_delay min -group_path_count 5 -fields {{slew cap fanout}}
puts "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "electrical end"

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
""")
    text = run_tool([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                    work / f"timing_{corner}.log", work)
    return corner_report(text)


def run_tool(command, log, work):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}; see {log}")
    return text


def main():
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = run_dir / "orfs"
    try:
        tool("make")
        for corner in LIBERTY:
            liberty(corner)
        results, wall, cpu = run_flow(work)
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        drc = route_drc_count(read(reports / "5_route_drc.rpt", "route DRC report"),
                              read(logs / "5_2_route.log", "route log"))
        antennas, layout = check_layout(work, results)
        gds_drc = check_gds(work, results)
        corners = {corner: check_timing(work, results, corner) for corner in LIBERTY}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2

    for corner, (_, _, electrical) in corners.items():
        for check, pin in sorted(electrical):
            print(f"max {check} violated at {pin} ({corner})", file=sys.stderr)
    layout.update(flow_wall_s=round(wall), flow_cpu_s=round(cpu))
    for name, value in summary(drc, gds_drc, antennas, corners, layout):
        print(f"{name} = {value}")
    return 0


def summary(drc, gds_drc, antennas, corners, layout):
    """The printed figures: every part of the violation count and each corner's worst slack."""
    lines = [(name, f"{value:.2f}" if name.endswith("_um") else f"{value:.0f}") for name, value in layout.items()]
    electrical = set().union(*(found for _, _, found in corners.values()))
    lines += [
        ("drc_violations", drc),
        ("gds_drc_violations", gds_drc),
        ("antenna_violations", antennas["net"]),
        ("antenna_pin_violations", antennas["pin"]),
        ("electrical_violations", len(electrical)),
        ("violations", drc + gds_drc + antennas["net"] + len(electrical)),
    ]
    for corner, (setup, hold, _) in corners.items():
        lines += [
            (f"setup_slack_{corner}_ns", f"{setup:.3f}"),
            (f"hold_slack_{corner}_ns", f"{hold:.3f}"),
            (f"slack_{corner}_ns", f"{min(setup, hold):.3f}"),
        ]
    return lines


if __name__ == "__main__":
    sys.exit(main())
