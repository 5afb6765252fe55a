import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import trim
import trimlib

VDD = 1.8
COUNTS = [12, 3, 9, 8, 16, 0]
CODE = 0b101010
PINS = ["q", "done_mon", "trim_en"] + trim.TRIM_PINS


def waveform(path, final_code=CODE, done_delay=0.4e-9, reset_code=32):
    decisions = [False] * (trim.START_EDGE + 1)
    for count in COUNTS:
        decisions += [True, False]
        decisions += [True] * count + [False] * (trimlib.VOTES - count)
    decisions += [False] * 5

    start = trim.edge_time(trim.START_EDGE) + 0.4e-9
    done = trim.edge_time(trim.START_EDGE + trim.SEARCH_CYCLES) + done_delay
    rows = []
    step = 50e-12
    for index in range(int(trim.SEARCH_STOP / step) + 1):
        time = index * step
        # q shows the decision of each edge 1.2 ns after the edge before it
        edge = max(0, min(len(decisions) - 1, int((time - 1.2e-9 - trim.edge_time(0)) // trim.PERIOD) + 1))
        code = reset_code if time < start else (final_code if time >= done else 0b111111)
        levels = [decisions[edge], time >= done, start <= time < done]
        levels += [(code >> bit) & 1 for bit in range(5, -1, -1)]
        rows.append([time] + [VDD * level for level in levels])
    names = ["time"] + [f"v({pin})" for pin in PINS]
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{value:.10e}" for value in row) + "\n"
                                                      for row in rows))
    return path


def test_search_reads_code_and_votes(tmp_path):
    code, counts = trim.search_result(waveform(tmp_path / "search.txt"), VDD)
    assert code == CODE
    assert counts == COUNTS
    assert trimlib.split_votes(counts) == 4


def test_reversed_code_pins_fail(tmp_path):
    with pytest.raises(RuntimeError):
        trim.search_result(waveform(tmp_path / "search.txt", final_code=0b010101), VDD)


def test_late_done_fails(tmp_path):
    with pytest.raises(RuntimeError):
        trim.search_result(waveform(tmp_path / "search.txt", done_delay=trim.PERIOD + 0.4e-9), VDD)


def test_wrong_reset_code_fails(tmp_path):
    with pytest.raises(RuntimeError):
        trim.search_result(waveform(tmp_path / "search.txt", reset_code=1), VDD)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(OSError):
        trim.search_result(tmp_path / "none.txt", VDD)
