import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trimlib

CASES = Path(__file__).resolve().parent / "cases"

TOP = """.include track_hold.spice
.include latch.spice

.subckt comparator vinp vinn vcm_p vcm_n clk ibias trim5 trim4 trim3
+ trim2 trim1 trim0 trim_en q qb vdd vss
xth vinp vinn vcm_p vcm_n track track_b trim_en hp hn vdd vss track_hold
xlatch pre_outp pre_outn
+ latch_clk sb rb vdd vss latch ; regenerative latch
* wire loads
cwire pre_outp vss 2f ; preamp to latch
.ends comparator
.end
"""


def bisect(trip, low, high, steps, vdd=1.8):
    points = []
    for _ in range(steps):
        mid = (low + high) / 2
        high_level = mid > trip
        points.append((mid, vdd if high_level else 0.0))
        if high_level:
            high = mid
        else:
            low = mid
    return points


def test_figures_parsed_from_print_lines():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\ngain_lf = 3.2e+00\nonoise_total = 1.28e-03\n"
    figures = trimlib.parse_figures(text)
    assert figures == {"gain_lf": 3.2, "onoise_total": 1.28e-3}
    assert trimlib.require(figures, ["onoise_total", "gain_lf"]) == [1.28e-3, 3.2]


def test_missing_or_garbled_figure_fails():
    with pytest.raises(ValueError):
        trimlib.require(trimlib.parse_figures("gain_lf = 3.2\n"), ["onoise_total"])
    with pytest.raises(ValueError):
        trimlib.require(trimlib.parse_figures("gain_lf = abc\n"), ["gain_lf"])
    with pytest.raises(ValueError):
        trimlib.require(trimlib.parse_figures("gain_lf = nan\n"), ["gain_lf"])


def test_log_failures():
    assert trimlib.log_failures((CASES / "trim_trip.log").read_text()) == []
    text = "ok\nError: RHS \"v(q)\" invalid\ndoAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n"
    assert len(trimlib.log_failures(text)) == 3


def test_top_cell_drops_includes():
    body = trimlib.top_cell(TOP)
    assert ".include" not in body
    assert ".end\n" not in body.replace(".ends", "")
    assert trimlib.subckt_ports(body, "comparator")[:3] == ["vinp", "vinn", "vcm_p"]
    assert len(trimlib.subckt_ports(body, "comparator")) == 17


def test_top_cell_without_subcircuit_fails():
    with pytest.raises(ValueError):
        trimlib.top_cell(".include latch.spice\n")
    with pytest.raises(ValueError):
        trimlib.top_cell(".subckt comparator a b\nr1 a b 1k\n")


def test_latch_inputs_found_across_continuation():
    nodes = trimlib.instance_nodes(TOP, "comparator", "latch")
    assert nodes[:2] == ["pre_outp", "pre_outn"]
    ports = trimlib.subckt_ports(TOP, "comparator")
    assert trimlib.probe("pre_outp", "xdut", ports) == "xdut.pre_outp"
    assert trimlib.probe("vinp", "xdut", ports) == "vinp"


def test_latch_missing_or_doubled_fails():
    with pytest.raises(ValueError):
        trimlib.instance_nodes(TOP, "comparator", "preamp")
    doubled = TOP.replace("* wire loads", "xlatch2 a b latch_clk sb2 rb2 vdd vss latch")
    with pytest.raises(ValueError):
        trimlib.instance_nodes(doubled, "comparator", "latch")


def test_input_noise_divides_by_gain():
    assert trimlib.input_noise(1.28e-3, 3.2) == pytest.approx(0.4e-3, rel=1e-9)
    with pytest.raises(ValueError):
        trimlib.input_noise(1.28e-3, 0.0)
    with pytest.raises(ValueError):
        trimlib.input_noise(-1e-3, 3.2)
    with pytest.raises(ValueError):
        trimlib.input_noise(math.nan, 3.2)


def test_steps_from_log():
    steps = trimlib.parse_steps((CASES / "trim_trip.log").read_text())
    assert sorted(steps) == ["before", "held_low_hot"]
    assert len(steps["before"]) == 5
    assert steps["before"][1] == (-0.02, 0.0)
    assert trimlib.trip_point(steps["before"], 1.8) == pytest.approx(-13.75e-3)
    assert trimlib.trip_point(steps["held_low_hot"], 1.62) == pytest.approx(0.9375e-3)


def test_stale_or_garbled_step_fails():
    with pytest.raises(ValueError):
        trimlib.parse_steps("step after 0 1.8 1.1001E-08 1.1002E-08\n")
    with pytest.raises(ValueError):
        trimlib.parse_steps("step after 0 1.8 1.1001E-08\n")
    with pytest.raises(ValueError):
        trimlib.parse_steps("step after 0 high 1.1001E-08 1.1001E-08\n")


def test_logic_level():
    assert trimlib.logic_level(1.75, 1.8) is True
    assert trimlib.logic_level(0.05, 1.8) is False
    assert trimlib.logic_level(1.40, 1.62) is True
    with pytest.raises(ValueError):
        trimlib.logic_level(0.9, 1.8)


@pytest.mark.parametrize("trip", [1.234e-3, -1.234e-3, 27.3e-3, -0.02e-3])
def test_trip_point_of_bisection(trip):
    found = trimlib.trip_point(bisect(trip, -40e-3, 40e-3, 11), 1.8)
    assert abs(found - trip) <= 80e-3 / 2**12
    assert math.copysign(1, found) == math.copysign(1, trip)


def test_trip_point_outside_bracket_fails():
    with pytest.raises(ValueError):
        trimlib.trip_point(bisect(6e-3, -5e-3, 5e-3, 8), 1.8)
    with pytest.raises(ValueError):
        trimlib.trip_point(bisect(-6e-3, -5e-3, 5e-3, 8), 1.8)


def test_trip_point_not_monotonic_fails():
    with pytest.raises(ValueError):
        trimlib.trip_point([(0.0, 1.8), (1e-3, 0.0)], 1.8)


def test_worst_magnitude_in_both_orders():
    assert trimlib.worst_magnitude([0.4e-3, -1.3e-3, 0.9e-3]) == pytest.approx(1.3e-3)
    assert trimlib.worst_magnitude([0.9e-3, -1.3e-3, 0.4e-3][::-1]) == pytest.approx(1.3e-3)
    assert trimlib.worst_magnitude([2.1e-3, -0.5e-3]) == pytest.approx(2.1e-3)
    assert trimlib.worst_magnitude([-0.5e-3, 2.1e-3]) == pytest.approx(2.1e-3)


def test_worst_magnitude_of_nothing_fails():
    with pytest.raises(ValueError):
        trimlib.worst_magnitude([])
    with pytest.raises(ValueError):
        trimlib.worst_magnitude([1e-3, math.nan])


def test_columns_and_samples():
    columns = trimlib.read_columns(CASES / "trim_wrdata.txt")
    assert list(columns) == ["time", "v(q)", "v(done_mon)"]
    times = columns["time"]
    assert trimlib.sample(times, columns["v(q)"], 0.25e-9) == pytest.approx(0.45)
    assert trimlib.sample(times, columns["v(q)"], 3e-9) == pytest.approx(0.9)
    assert trimlib.first_rise(times, columns["v(done_mon)"], 0.9) == pytest.approx(2e-9)
    assert trimlib.first_rise(times, columns["v(done_mon)"], 1.35) == pytest.approx(3e-9)
    with pytest.raises(ValueError):
        trimlib.sample(times, columns["v(q)"], 5e-9)


def test_falling_edge_is_not_a_rise():
    with pytest.raises(ValueError):
        trimlib.first_rise([0.0, 1e-9, 2e-9], [1.8, 0.9, 0.0], 0.9)


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "short_row.txt"
    path.write_text(" time v(q)\n 0 0\n 1e-9\n")
    with pytest.raises(ValueError):
        trimlib.read_columns(path)
    path.write_text(" time v(q)\n 1e-9 0\n 1e-9 1\n")
    with pytest.raises(ValueError):
        trimlib.read_columns(path)
    path.write_text("")
    with pytest.raises(ValueError):
        trimlib.read_columns(path)


def test_code_is_msb_first():
    assert trimlib.code_of([1, 0, 0, 0, 0, 0]) == 32
    assert trimlib.code_of([0, 0, 0, 0, 1, 1]) == 3
    with pytest.raises(ValueError):
        trimlib.code_of([1, 0, 0])


def test_code_bits_line():
    assert trimlib.parse_code_bits("x\ncode_bits 1 0 1 0 1 1\n") == 43
    with pytest.raises(ValueError):
        trimlib.parse_code_bits("code_bits 1.8 0 1.8 0 0 0\n")
    with pytest.raises(ValueError):
        trimlib.parse_code_bits("nothing here\n")


def test_votes_counted_after_settling():
    start = 2
    counts = [16, 8, 9, 0, 12, 3]
    decisions = [False] * (start + 1)
    for count in counts:
        # settling reads carry the opposite of the votes, so a shifted window shows
        decisions += [count < 9] * trimlib.SETTLE_CYCLES
        decisions += [True] * count + [False] * (trimlib.VOTES - count)
    assert trimlib.bit_votes(decisions, start) == counts
    assert trimlib.code_from_votes(counts) == 0b101010
    assert trimlib.split_votes(counts) == 4


def test_majority_is_nine_of_sixteen():
    assert trimlib.code_from_votes([9, 8, 16, 0, 9, 8]) == 0b101010
    assert trimlib.code_from_votes([8, 9, 0, 16, 8, 9]) == 0b010101


def test_too_few_decisions_fail():
    with pytest.raises(ValueError):
        trimlib.bit_votes([True] * 100, 2)


def test_split_votes_ignores_unanimous():
    assert trimlib.split_votes([16, 0, 16, 0, 16, 0]) == 0
    assert trimlib.split_votes([15, 1, 16, 0, 16, 0]) == 2
