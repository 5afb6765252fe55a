import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decisions  # noqa: E402

PERIOD = 5e-9
VDD = 1.8
STEP = 5e-12


def synthetic(sequence, settle_after=1.0e-9, trip_mv=0.3, residue=(6.0, 6.0), hold_offset_mv=0.0):
    """q settles settle_after past each sampling edge, latch_clk rises 0.4 ns past it."""
    count = len(sequence)
    points = int(round((count + 1.6) * PERIOD / STEP))
    time = [index * STEP for index in range(points)]
    waves = {name: [] for name in decisions.COLUMNS}
    for t in time:
        cycle = int(t // PERIOD)
        phase = t - cycle * PERIOD
        decided = int((t - settle_after - PERIOD / 2) // PERIOD)
        if 0 <= decided < count:
            high = sequence[decided] > 0
        else:
            high = False
        q = VDD if high else 0.0
        waves["q"].append(q)
        waves["qb"].append(VDD - q)
        waves["clk"].append(VDD if phase >= PERIOD / 2 else 0.0)
        waves["latch_clk"].append(VDD if phase >= PERIOD / 2 + 0.4e-9 else 0.0)
        held = sequence[min(cycle, count - 1)]
        differential = (trip_mv + held + hold_offset_mv) / 1000
        waves["hp"].append(0.5 + differential / 2)
        waves["hn"].append(0.5 - differential / 2)
        size = residue[0] if held > 0 else residue[1]
        out = (size if held > 0 else -size) / 1000 if abs(held) < 10 else 0.1 * (1 if held > 0 else -1)
        waves["outp"].append(0.9 + out / 2)
        waves["outn"].append(0.9 - out / 2)
    return time, waves


def test_clean_sequence_known_answer():
    time, waves = synthetic(decisions.SEQUENCE_MV, settle_after=1.0e-9)
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3)
    assert figures["errors"] == 0
    # next sampling edge is one period after the sample, q settles 1 ns past the sample
    assert figures["settle_margin_ps"] == pytest.approx(4000, abs=10)
    assert figures["hold_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["residue_mv"] == pytest.approx(6.0, rel=1e-3)


def test_late_output_counts_as_error():
    time, waves = synthetic(decisions.SEQUENCE_MV, settle_after=5.5e-9)
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3)
    assert figures["errors"] > 0


def test_swapped_outputs_fail_every_decision():
    time, waves = synthetic(decisions.SEQUENCE_MV)
    waves["q"], waves["qb"] = waves["qb"], waves["q"]
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3)
    assert figures["errors"] == len(decisions.SEQUENCE_MV)


def test_inverted_sequence_fails_every_decision():
    time, waves = synthetic(decisions.SEQUENCE_MV)
    flipped = tuple(-value for value in decisions.SEQUENCE_MV)
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3, sequence=flipped)
    assert figures["errors"] == len(flipped)


def test_margin_tracks_the_period():
    time, waves = synthetic(decisions.SEQUENCE_MV, settle_after=1.0e-9)
    short = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3)
    assert short["settle_margin_ps"] == pytest.approx(4000, abs=10)
    assert short["settle_margin_ps"] != pytest.approx(2 * 4000, abs=10)


def test_hold_error_and_sign():
    time, waves = synthetic(decisions.SEQUENCE_MV, hold_offset_mv=0.25)
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3)
    assert figures["hold_error_mv"] == pytest.approx(0.25, abs=1e-3)
    wrong_trip = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=-0.3)
    assert wrong_trip["hold_error_mv"] == pytest.approx(0.85, abs=1e-3)


@pytest.mark.parametrize("residue, worst", [((6.0, 4.0), 4.0), ((4.0, 6.0), 4.0)])
def test_residue_picks_the_smallest_in_both_orders(residue, worst):
    time, waves = synthetic(decisions.SEQUENCE_MV, residue=residue)
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3)
    assert figures["residue_mv"] == pytest.approx(worst, rel=1e-3)


def test_residue_of_the_wrong_sign_is_negative():
    time, waves = synthetic(decisions.SEQUENCE_MV)
    waves["outp"], waves["outn"] = waves["outn"], waves["outp"]
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3)
    assert figures["residue_mv"] == pytest.approx(-6.0, rel=1e-3)


@pytest.mark.parametrize("static_mv, worst", [(2.0, 4.0), (-2.0, 4.0), (7.0, -1.0)])
def test_residue_is_taken_from_the_static_output(static_mv, worst):
    # outputs of +6 mV and -6 mV about a static output: the side that the static output leans toward is the weak one
    time, waves = synthetic(decisions.SEQUENCE_MV, residue=(6.0, 6.0))
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3, static_mv=static_mv)
    assert figures["residue_mv"] == pytest.approx(worst, rel=1e-3)


@pytest.mark.parametrize("late, early", [(1.5e-9, 1.0e-9), (1.0e-9, 1.5e-9)])
def test_margin_picks_the_latest_decision_in_both_orders(late, early):
    sequence = (-400.0, 2.0, 400.0, -2.0)
    first, _ = synthetic(sequence, settle_after=late)
    time, waves_late = synthetic(sequence, settle_after=late)
    _, waves_early = synthetic(sequence, settle_after=early)
    half = len(first) // 2
    waves = {name: waves_late[name][:half] + waves_early[name][half:] for name in waves_late}
    figures = decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3, sequence=sequence)
    assert figures["settle_margin_ps"] == pytest.approx(PERIOD * 1e12 - max(late, early) * 1e12, abs=10)


def write_rows(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_wrdata_reads_known_columns(tmp_path):
    path = tmp_path / "d.dat"
    write_rows(path, [[0, 1, 0, 2], [1e-9, 3, 1e-9, 4]])
    time, values = decisions.read_wrdata(str(path), names=("a", "b"))
    assert time == [0.0, 1e-9]
    assert values["a"] == [1.0, 3.0]
    assert values["b"] == [2.0, 4.0]


def test_wrdata_rejects_missing_column(tmp_path):
    path = tmp_path / "d.dat"
    write_rows(path, [[0, 1, 0], [1e-9, 3, 1e-9]])
    with pytest.raises(decisions.MeasureError):
        decisions.read_wrdata(str(path), names=("a", "b"))


def test_wrdata_rejects_garbled_number(tmp_path):
    path = tmp_path / "d.dat"
    write_rows(path, [[0, 1, 0, 2], [1e-9, "nan?", 1e-9, 4]])
    with pytest.raises(decisions.MeasureError):
        decisions.read_wrdata(str(path), names=("a", "b"))


def test_wrdata_rejects_empty_file(tmp_path):
    path = tmp_path / "d.dat"
    path.write_text("")
    with pytest.raises(decisions.MeasureError):
        decisions.read_wrdata(str(path), names=("a", "b"))


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        decisions.read_wrdata(str(tmp_path / "absent.dat"))


def test_figure_from_log():
    log = "trip_mv = 1.5\nnoise\ntrip_mv = -2.25e-01\n"
    assert decisions.read_figure(log, "trip_mv") == pytest.approx(-0.225)
    with pytest.raises(decisions.MeasureError):
        decisions.read_figure(log, "decide_period_ns")


def test_read_outside_waveform_fails():
    time, waves = synthetic((2.0,))
    with pytest.raises(decisions.MeasureError):
        decisions.value_at(time, waves["q"], time[-1] + 1e-9)


def test_no_latch_edge_fails():
    time, waves = synthetic(decisions.SEQUENCE_MV)
    waves["latch_clk"] = [0.0] * len(time)
    with pytest.raises(decisions.MeasureError):
        decisions.check_sequence(time, waves, PERIOD, VDD, trip_mv=0.3)
