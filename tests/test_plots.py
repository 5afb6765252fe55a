import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import delay_overdrive
import plotting
import preamp_response
import trip_code

CASES = Path(__file__).resolve().parent / "cases"
PlotError = plotting.PlotError

DELAYS = """overdrive_mv,chain_ns,model_ns
1,0.90,0.88
-1,0.93,0.88
100,0.45,0.47
"""


# preamp response: single poles at 500 MHz (code 0), 250 MHz (code 32) and 1 GHz (code 63), 12.04 dB

def test_response_columns_by_code():
    frequencies, gains = preamp_response.read_response(CASES / "plot_response.txt")
    assert frequencies[0] == pytest.approx(1e6)
    assert frequencies[-1] == pytest.approx(1e11)
    for code, pole in ((0, 500e6), (32, 250e6), (63, 1e9)):
        low, corner = preamp_response.corner_frequency(frequencies, gains[code])
        assert low == pytest.approx(20 * math.log10(4), abs=0.01)
        assert corner == pytest.approx(pole, rel=0.01)


def test_corner_frequency_of_a_flat_response_fails():
    with pytest.raises(PlotError):
        preamp_response.corner_frequency([1e6, 1e7, 1e8], [12.0, 11.0, 10.0])


def write_response(tmp_path, change):
    lines = (CASES / "plot_response.txt").read_text().splitlines()
    path = tmp_path / "preamp_response.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: [],
    lambda lines: lines[:1],
    lambda lines: [lines[0].replace("gain_code32", "gain_code31")] + lines[1:],
    lambda lines: lines[:5] + [lines[5].replace("e+01", "e+0x", 1)] + lines[6:],
    lambda lines: lines[:5] + [" ".join(lines[5].split()[:3])] + lines[6:],
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
])
def test_garbled_response_fails(tmp_path, change):
    with pytest.raises(PlotError):
        preamp_response.read_response(write_response(tmp_path, change))


def test_missing_response_fails(tmp_path):
    with pytest.raises(PlotError):
        preamp_response.read_response(tmp_path / "preamp_response.txt")


# trip point against code

def write_run(folder, name, text):
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_run_log_figures():
    assert trip_code.read_run(CASES / "plot_trip.log") == (33, pytest.approx(1.82031))


def test_trips_by_code_and_fitted_step(tmp_path):
    for code in (63, 0, 32, 31):
        write_run(tmp_path, f"tt_code_{code}.0", f"code = {code}\ntrip_mv = {0.5 + 1.08 * (code - 32)}\n")
    trips, first_run = trip_code.read_trips(tmp_path)
    assert list(trips) == [0, 31, 32, 63]
    assert trips[0] == pytest.approx(-34.06)
    assert first_run.name == "tt_code_0.0"
    offset, step = trip_code.fit_line(trips)
    assert step == pytest.approx(1.08)
    assert offset == pytest.approx(0.5 - 32 * 1.08)


def test_falling_trips_give_a_negative_step():
    offset, step = trip_code.fit_line({0: 30.0, 10: 20.0, 40: -10.0})
    assert step == pytest.approx(-1.0)
    assert offset == pytest.approx(30.0)


def test_fit_of_one_code_fails():
    with pytest.raises(PlotError):
        trip_code.fit_line({5: 1.0})


@pytest.mark.parametrize("text", [
    "",
    "code = 4\n",
    "trip_mv = 1.5\n",
    "code = 4\ntrip_mv = nan\n",
    "code = 4\ntrip_mv = 1.5x\n",
    "code = 4.5\ntrip_mv = 1.5\n",
    "code = 64\ntrip_mv = 1.5\n",
    "code = 4\ntrip_mv = 1.5\ntrip_mv = 1.6\n",
])
def test_garbled_run_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(PlotError):
        trip_code.read_run(path)


def test_code_in_two_runs_fails(tmp_path):
    for name in ("tt_code_4.0", "tt_code_8.0", "tt_code_12.0", "again"):
        write_run(tmp_path, name, f"code = {12 if name == 'again' else int(float(name[8:]))}\ntrip_mv = 1\n")
    with pytest.raises(PlotError):
        trip_code.read_trips(tmp_path)


def test_too_few_codes_fail(tmp_path):
    write_run(tmp_path, "tt_code_4.0", "code = 4\ntrip_mv = 1\n")
    write_run(tmp_path, "tt_code_8.0", "code = 8\ntrip_mv = 2\n")
    with pytest.raises(PlotError):
        trip_code.read_trips(tmp_path)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(PlotError):
        trip_code.read_trips(tmp_path / "trip_code")
    write_run(tmp_path, "tt_code_4.0", "code = 4\ntrip_mv = 1\n")
    (tmp_path / "tt_code_8.0").mkdir()
    write_run(tmp_path, "tt_code_12.0", "code = 12\ntrip_mv = 1\n")
    with pytest.raises(PlotError):
        trip_code.read_trips(tmp_path)


# delay against overdrive

def test_delays_keep_sign_and_columns(tmp_path):
    path = tmp_path / "delays.csv"
    path.write_text(DELAYS)
    assert delay_overdrive.read_delays(path) == [(1.0, 0.90, 0.88), (-1.0, 0.93, 0.88), (100.0, 0.45, 0.47)]


@pytest.mark.parametrize("text", [
    "",
    "overdrive_mv,chain_ns,model_ns\n",
    "overdrive_mv,model_ns,chain_ns\n1,0.9,0.88\n",
    "overdrive_mv,chain_ns,model_ns\n1,0.9\n",
    "overdrive_mv,chain_ns,model_ns\n1,0.9,0.88,0.1\n",
    "overdrive_mv,chain_ns,model_ns\n1,0.9,fast\n",
    "overdrive_mv,chain_ns,model_ns\n0,0.9,0.88\n",
    "overdrive_mv,chain_ns,model_ns\n1,-0.9,0.88\n",
    "overdrive_mv,chain_ns,model_ns\n1,inf,0.88\n",
])
def test_garbled_delays_fail(tmp_path, text):
    path = tmp_path / "delays.csv"
    path.write_text(text)
    with pytest.raises(PlotError):
        delay_overdrive.read_delays(path)


def test_missing_delays_fail(tmp_path):
    with pytest.raises(PlotError):
        delay_overdrive.read_delays(tmp_path / "delays.csv")
    with pytest.raises(PlotError):
        delay_overdrive.find_delays(tmp_path)


def test_delays_of_the_nominal_run(tmp_path):
    for run in ("tt_sample_1", "tt", "tt_sample_2"):
        (tmp_path / "spec" / "model" / run).mkdir(parents=True)
        (tmp_path / "spec" / "model" / run / "delays.csv").write_text(DELAYS)
    assert delay_overdrive.find_delays(tmp_path) == tmp_path / "spec" / "model" / "tt" / "delays.csv"


def test_delays_of_samples_only_fail(tmp_path):
    for run in ("tt_sample_1", "tt_sample_2"):
        (tmp_path / "spec" / "model" / run).mkdir(parents=True)
        (tmp_path / "spec" / "model" / run / "delays.csv").write_text(DELAYS)
    with pytest.raises(PlotError):
        delay_overdrive.find_delays(tmp_path)


# run details for the captions

def test_run_conditions(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt, 1.8 V, 27 C\n.param vdd=1.8\n")
    assert plotting.run_conditions(tmp_path) == "tt, 1.8 V, 27 C"


def test_run_conditions_missing_fail(tmp_path):
    with pytest.raises(PlotError):
        plotting.run_conditions(tmp_path)
    (tmp_path / "run.sp").write_text(".param vdd=1.8\n")
    with pytest.raises(PlotError):
        plotting.run_conditions(tmp_path)


def test_netlist_words(tmp_path):
    (tmp_path / "netlists").mkdir()
    for name in ("preamp.spice", "bias.schematic.spice", "latch.spice"):
        (tmp_path / "netlists" / name).write_text("")
    assert plotting.netlist_words(tmp_path) == "latch and preamp extracted"


def test_no_netlists_fail(tmp_path):
    with pytest.raises(PlotError):
        plotting.netlist_words(tmp_path)
