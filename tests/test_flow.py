import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import flow

CASES = Path(__file__).resolve().parent / "cases"

TIMING_LOG = """Found 1 unannotated drivers.
 clkload0/X
Found 0 partially unannotated drivers.

cells = 148
unannotated_drivers = 0
setup_slack_ns = 0.1320
hold_slack_ns = 0.4779
"""


def test_route_violations_from_the_last_iteration():
    log = (CASES / "drt_two_iterations.log").read_text()
    report = (CASES / "drt_two_iterations.rpt").read_text()
    assert flow.route_violations(log, report) == 27
    assert flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


def test_route_violations_missing_or_disagreeing_fail():
    report = (CASES / "drt_two_iterations.rpt").read_text()
    with pytest.raises(ValueError):
        flow.route_violations("", "")
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = many.\n", "")
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", report)
    with pytest.raises(ValueError):
        flow.route_violations("[INFO DRT-0199]   Number of violations = 27.\n", "")


def test_timing_figures():
    figures = flow.timing_figures(TIMING_LOG)
    assert figures == {"setup_slack_ns": 0.132, "hold_slack_ns": 0.4779, "cells": 148}
    negative = flow.timing_figures(TIMING_LOG.replace("setup_slack_ns = 0.1320", "setup_slack_ns = -0.2500"))
    assert negative["setup_slack_ns"] == -0.25


def test_timing_missing_garbled_or_unannotated_fails():
    with pytest.raises(ValueError):
        flow.timing_figures(TIMING_LOG.replace("hold_slack_ns = 0.4779\n", ""))
    with pytest.raises(ValueError):
        flow.timing_figures(TIMING_LOG.replace("0.4779", "INF"))
    with pytest.raises(ValueError):
        flow.timing_figures(TIMING_LOG.replace("0.4779", "abc"))
    with pytest.raises(ValueError):
        flow.timing_figures(TIMING_LOG.replace("unannotated_drivers = 0", "unannotated_drivers = 146"))
    with pytest.raises(ValueError):
        flow.timing_figures(TIMING_LOG + "setup_slack_ns = 0.5\n")


def test_worst_over_corners_in_both_orders():
    slow = {"setup_slack_ns": 0.13, "hold_slack_ns": 0.48, "cells": 148}
    fast = {"setup_slack_ns": 1.36, "hold_slack_ns": 0.09, "cells": 148}
    expected = {"setup_slack_ns": 0.13, "hold_slack_ns": 0.09}
    assert flow.worst({"slow": slow, "fast": fast}) == expected
    assert flow.worst({"fast": fast, "slow": slow}) == expected
    swapped = flow.worst({"slow": fast, "fast": slow})
    assert swapped == expected
    with pytest.raises(ValueError):
        flow.worst({"slow": slow})
