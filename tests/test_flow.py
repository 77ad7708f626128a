import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run as flow  # noqa: E402

# flow_timing_*.txt are outputs of flow/timing.tcl on a routed database of the flow, some with an
# SDC cut down; flow_route_*.log are pieces of the flow's 5_2_route.log and flow_route_*.rpt its
# route reports, the 12-violation pair from a detailed route stopped after its second iteration


def case(name):
    return (CASES / name).read_text()


# timing of one corner

def test_read_corner_slow():
    figures = flow.read_corner(case("flow_timing_slow.txt"), "slow")
    assert figures["setup"] == pytest.approx(6.4956, abs=1e-4)
    assert figures["hold"] == pytest.approx(0.6053, abs=1e-4)
    assert figures["cells"] == 218
    assert figures["area"] == pytest.approx(3079.04, abs=0.01)


def test_read_corner_fast():
    figures = flow.read_corner(case("flow_timing_fast.txt"), "fast")
    assert figures["setup"] == pytest.approx(7.0259, abs=1e-4)
    assert figures["hold"] == pytest.approx(0.1960, abs=1e-4)


def test_read_corner_negative_slack():
    text = case("flow_timing_fast.txt").replace("worst slack min 0.1960", "worst slack min -0.0400")
    assert flow.read_corner(text, "fast")["hold"] == pytest.approx(-0.04, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("flow_timing_no_output_delay.txt", "missing set_output_delay"),
    ("flow_timing_unclocked.txt", "check_setup reports"),
    ("flow_timing_inf.txt", "not a finite number"),
    ("flow_timing_garbled.txt", "not a number"),
    ("flow_timing_no_hold.txt", "no hold"),
    ("flow_timing_no_check.txt", "check_setup section is missing"),
])
def test_read_corner_refuses(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_corner(case(name), "fast")


def test_read_corner_unparsed_line():
    text = case("flow_timing_slow.txt") + "worst slack\n"
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.read_corner(text, "slow")


def test_read_corner_twice():
    text = case("flow_timing_slow.txt") + "worst slack max 9.0000\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_corner(text, "slow")


def test_read_corner_empty():
    with pytest.raises(flow.FlowError):
        flow.read_corner("", "slow")


# worst of the corners

def test_worst_of_real_corners_both_orders():
    slow = flow.read_corner(case("flow_timing_slow.txt"), "slow")
    fast = flow.read_corner(case("flow_timing_fast.txt"), "fast")
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        worst = flow.worst_of(corners)
        assert worst["setup"] == pytest.approx(6.4956, abs=1e-4)
        assert worst["hold"] == pytest.approx(0.1960, abs=1e-4)
        assert worst["cells"] == 218


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_picks_each_minimum(first, second):
    corners = {
        first: {"setup": 3.0, "hold": -0.05, "cells": 10, "area": 100.0},
        second: {"setup": -1.5, "hold": 0.2, "cells": 10, "area": 100.0},
    }
    worst = flow.worst_of(corners)
    assert worst["setup"] == -1.5
    assert worst["hold"] == -0.05


def test_worst_of_disagreeing_cells():
    corners = {
        "slow": {"setup": 1.0, "hold": 0.1, "cells": 10, "area": 100.0},
        "fast": {"setup": 1.0, "hold": 0.1, "cells": 11, "area": 100.0},
    }
    with pytest.raises(flow.FlowError, match="cells"):
        flow.worst_of(corners)


def test_worst_of_nothing():
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


# routing violations

def test_route_violations_last_count():
    assert flow.route_violations(case("flow_route_12.log"), case("flow_route_12.rpt")) == 12


def test_route_violations_clean():
    assert flow.route_violations(case("flow_route_clean.log"), case("flow_route_clean.rpt")) == 0


@pytest.mark.parametrize("log, report, message", [
    ("flow_route_clean.log", "flow_route_12.rpt", "counts 0 violations and its report lists 12"),
    ("flow_route_12.log", "flow_route_clean.rpt", "counts 12 violations and its report lists 0"),
    ("flow_route_no_count.log", "flow_route_clean.rpt", "no violation count"),
    ("flow_route_12.log", "flow_route_12_cut.rpt", "incomplete"),
    ("flow_route_12.log", "flow_route_12_garbled.rpt", "unparsed line"),
])
def test_route_violations_refuses(log, report, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.route_violations(case(log), case(report))


# variables printed by make

NAMES = ["CORNERS", "RESULTS_DIR", "SLOW_LIB_FILES"]


def test_read_make_variables():
    text = "CORNERS: slow fast\nRESULTS_DIR: ./results/ihp-sg13g2/cal_logic/base\nSLOW_LIB_FILES: /a.lib /b.lib\n"
    values = flow.read_make_variables(text, NAMES)
    assert values["CORNERS"] == "slow fast"
    assert values["SLOW_LIB_FILES"].split() == ["/a.lib", "/b.lib"]


@pytest.mark.parametrize("text, message", [
    ("CORNERS: slow fast\nRESULTS_DIR: ./results\nSLOW_LIB_FILES:\n", "SLOW_LIB_FILES"),
    ("CORNERS: slow fast\nRESULTS_DIR: ./results\n", "SLOW_LIB_FILES"),
    ("CORNERS: slow fast\nmake: Nothing to be done\nRESULTS_DIR: ./results\nSLOW_LIB_FILES: /a.lib\n", "unexpected"),
    ("CORNERS: slow\nCORNERS: fast\nRESULTS_DIR: ./results\nSLOW_LIB_FILES: /a.lib\n", "twice"),
])
def test_read_make_variables_refuses(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.read_make_variables(text, NAMES)


# missing inputs

def test_read_text_missing(tmp_path):
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.read_text(tmp_path / "5_route_drc.rpt")


def test_time_corner_without_database(tmp_path):
    variables = {"RESULTS_DIR": "results", "SLOW_LIB_FILES": "/a.lib"}
    (tmp_path / "results").mkdir()
    with pytest.raises(flow.FlowError, match="6_final.odb"):
        flow.time_corner(tmp_path, "slow", variables, dict(os.environ))


def test_script_without_flow_prints_no_figure(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "no_flow"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "Makefile" in result.stderr
