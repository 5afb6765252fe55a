import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic

SEARCH_LOG = """FAIL: votes all 8: code 111111, expected 000000
sample 1: +3.4961 mV, transistor code 28, model codes 29 quiet, 29 noisy
FAIL: sweep: +13.5000 mV leaves -0.5400 mV, more than half a step
checks = 54730
failures = 2
trim_sar_tb.sv:338: $finish called at 73070000 (1ps)
"""


def test_counts_read_from_the_log():
    assert logic.judge(SEARCH_LOG, "failures", "FAIL:", "checks") == (2, [])
    assert logic.parse_count(SEARCH_LOG, "checks") == 54730
    clean = "events = 378\nunknown_outputs = 0\n"
    assert logic.judge(clean, "unknown_outputs", "UNKNOWN:", "events") == (0, [])


LISTED = "FAIL: sweep: +13.5000 mV leaves -0.5400 mV, more than half a step"


def test_listed_miss_is_printed_and_not_counted():
    listed = logic.read_listed(f"# why it is listed\n\n{LISTED}\n")
    assert listed == [LISTED]
    assert logic.judge(SEARCH_LOG, "failures", "FAIL:", "checks", listed) == (1, [LISTED])


def test_listed_miss_that_no_longer_fails_counts_as_a_failure():
    log = SEARCH_LOG.replace(LISTED + "\n", "").replace("failures = 2", "failures = 1")
    assert logic.judge(log, "failures", "FAIL:", "checks", [LISTED]) == (2, [])
    assert logic.judge(SEARCH_LOG, "failures", "FAIL:", "checks", [LISTED.replace("13.5", "13.6")]) == (3, [])


def test_missing_or_garbled_count_fails():
    with pytest.raises(ValueError):
        logic.parse_count("checks = 10\n", "failures")
    with pytest.raises(ValueError):
        logic.parse_count("failures = x\n", "failures")
    with pytest.raises(ValueError):
        logic.parse_count("failures = -1\n", "failures")
    with pytest.raises(ValueError):
        logic.parse_count("failures = 0\nfailures = 0\n", "failures")
    with pytest.raises(ValueError):
        logic.parse_count("unknown_failures = 0\n", "failures")


def test_count_must_match_the_marked_lines():
    with pytest.raises(ValueError):
        logic.judge(SEARCH_LOG.replace("failures = 2", "failures = 0"), "failures", "FAIL:", "checks")
    with pytest.raises(ValueError):
        logic.judge(SEARCH_LOG.replace("failures = 2", "failures = 3"), "failures", "FAIL:", "checks")


def test_fatal_stop_or_empty_run_fails():
    with pytest.raises(ValueError):
        logic.judge("FATAL: search did not finish\nevents = 3\nunknown_outputs = 0\n", "unknown_outputs", "UNKNOWN:",
                    "events")
    with pytest.raises(ValueError):
        logic.judge("checks = 0\nfailures = 0\n", "failures", "FAIL:", "checks")
