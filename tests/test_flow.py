from pathlib import Path

import pytest

from jinbridge import flow
from jinbridge.flow import FlowError

CASES = Path(__file__).parent / "cases"


def read(name):
    return (CASES / name).read_text()


def drc_database(rules=(), truncate=False):
    """A KLayout result database with one marker for each rule named, typed out here."""
    items = "".join(
        f"  <item><category>'{rule}'</category><cell>jinbridge_sar</cell>"
        "<values><value>edge-pair: (0,0;0.2,0)|(0.2,0.2;0,0.2)</value></values></item>\n"
        for rule in rules
    )
    text = (
        '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
        " <top-cell>jinbridge_sar</top-cell>\n <categories/>\n"
        f" <items>\n{items} </items>\n</report-database>\n"
    )
    return text[: len(text) // 2] if truncate else text


# route DRC

def test_route_violations_are_counted():
    assert flow.route_drc_count(read("flow_route_drc.rpt"), read("flow_route_violations.log")) == 3


def test_clean_route_has_an_empty_report():
    assert flow.route_drc_count("", read("flow_route_clean.log")) == 0


def test_report_and_log_must_agree():
    with pytest.raises(FlowError):
        flow.route_drc_count(read("flow_route_drc.rpt"), read("flow_route_clean.log"))
    with pytest.raises(FlowError):
        flow.route_drc_count("", read("flow_route_violations.log"))


def test_unfinished_route_fails():
    with pytest.raises(FlowError):
        flow.route_drc_count("", read("flow_route_unfinished.log"))


def test_garbled_route_report_fails():
    with pytest.raises(FlowError):
        flow.route_drc_count(read("flow_route_drc_garbled.rpt"), read("flow_route_violations.log"))


# KLayout rule deck on the GDS

def test_clean_gds_has_no_marker():
    assert flow.gds_drc_count(drc_database(), read("flow_gds_drc_clean.log")) == 0


def test_gds_markers_are_counted():
    assert flow.gds_drc_count(drc_database(["M2.b", "V1.b"]), read("flow_gds_drc_markers.log")) == 2


def test_gds_total_must_agree_with_markers():
    with pytest.raises(FlowError):
        flow.gds_drc_count(drc_database(), read("flow_gds_drc_markers.log"))
    with pytest.raises(FlowError):
        flow.gds_drc_count(drc_database(["M2.b", "V1.b"]), read("flow_gds_drc_clean.log"))


def test_garbled_gds_database_fails():
    with pytest.raises(FlowError):
        flow.gds_drc_count(drc_database(["M2.b"], truncate=True), read("flow_gds_drc_clean.log"))


def test_crashed_gds_check_fails():
    with pytest.raises(FlowError):
        flow.gds_drc_count(drc_database(), read("flow_gds_drc_crashed.log"))


# antennas and layout

def test_antenna_nets_and_pins_are_read_apart():
    assert flow.antenna_counts(read("flow_layout.log")) == {"net": 2, "pin": 5}


def test_missing_antenna_check_fails():
    with pytest.raises(FlowError):
        flow.antenna_counts(read("flow_layout_no_antenna.log"))


def test_layout_figures_are_read():
    figures = flow.layout_figures(read("flow_layout.log"))
    assert figures == {"cells": 673, "fill_cells": 1600, "die_width_um": 160.27, "die_height_um": 158.76}


def test_truncated_layout_report_fails():
    with pytest.raises(FlowError):
        flow.layout_figures(read("flow_layout_truncated.log"))


# timing

def test_corner_slacks_are_read():
    setup, hold, electrical = flow.corner_report(read("flow_timing_slow.log"))
    assert (setup, hold) == (4.626, 0.369)
    assert electrical == set()


def test_negative_slack_keeps_its_sign():
    setup, hold, electrical = flow.corner_report(read("flow_timing_violated.log"))
    assert (setup, hold) == (-1.25, 0.42)
    assert electrical == {("slew", "_720_/A"), ("fanout", "clkbuf_0_CLK_regs/X")}


def test_no_constrained_path_fails():
    with pytest.raises(FlowError):
        flow.corner_report(read("flow_timing_inf.log"))


def test_unconstrained_paths_fail():
    with pytest.raises(FlowError):
        flow.corner_report(read("flow_timing_unconstrained.log"))


def test_truncated_timing_report_fails():
    with pytest.raises(FlowError):
        flow.corner_report(read("flow_timing_truncated.log"))


def test_garbled_electrical_report_fails():
    with pytest.raises(FlowError):
        flow.corner_report(read("flow_timing_garbled.log"))


def test_timer_error_fails():
    text = read("flow_timing_slow.log").replace("check_setup begin", "Error: cannot read file 6_final.spef.\ncheck_setup begin")
    with pytest.raises(FlowError):
        flow.corner_report(text)


# printed figures

LAYOUT = {"cells": 673, "die_width_um": 160.27}


def figures(corners, drc=0, gds_drc=0, antennas=None):
    lines = flow.summary(drc, gds_drc, antennas or {"net": 0, "pin": 0}, corners, LAYOUT)
    return {name: str(value) for name, value in lines}


def test_worst_of_setup_and_hold_in_both_orders():
    printed = figures({"slow": (4.626, 0.369, set()), "fast": (-1.25, 0.42, set())})
    assert printed["slack_slow_ns"] == "0.369"
    assert printed["slack_fast_ns"] == "-1.250"
    assert printed["setup_slack_fast_ns"] == "-1.250"
    assert printed["hold_slack_slow_ns"] == "0.369"


def test_violations_add_every_part():
    pin = ("fanout", "clkbuf_0_CLK_regs/X")
    slew = ("slew", "_720_/A")
    printed = figures({"slow": (1.0, 0.2, {pin, slew}), "fast": (2.0, 0.1, {pin})}, drc=3, gds_drc=11,
                      antennas={"net": 2, "pin": 5})
    assert printed["drc_violations"] == "3"
    assert printed["gds_drc_violations"] == "11"
    assert printed["antenna_violations"] == "2"
    assert printed["antenna_pin_violations"] == "5"
    assert printed["electrical_violations"] == "2"
    assert printed["violations"] == "18"


# missing inputs

def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError):
        flow.flow_home()


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FlowError):
        flow.liberty("slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "5_route_drc.rpt", "route DRC report")
