import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))
import record

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Preamplifier differential gain | at least 9 | 10.621 | dB | ss_cold | 10.621 | 10.682 | met on the schematic |
| Preamplifier -3 dB bandwidth | at least 400 | 380.5 | MHz | ss_hot | 380.5 | 410 | missed on the schematic |
"""


def test_table_rows_in_order(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = record.read_table(path)
    assert [row["Worst"] for row in rows] == ["10.621", "380.5"]
    assert rows[1]["Status"] == "missed on the schematic"
    assert rows[0]["Limit"] == "at least 9"


def test_missing_table_fails(tmp_path):
    with pytest.raises(record.RecordError):
        record.read_table(tmp_path / "absent.md")


def test_short_row_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE + "| gain | at least 9 | 10 |\n")
    with pytest.raises(record.RecordError):
        record.read_table(path)


def test_table_without_rows_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("no table here\n")
    with pytest.raises(record.RecordError):
        record.read_table(path)


def test_list_table_keeps_every_cell():
    text = record.list_table(["a", "b"], [["1", "2"], ["3", "4"]], [5, 5])
    assert text.count("   * - ") == 3
    assert "     - 4" in text


def write_values(folder, rows):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + rows
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_offset_sigma_from_the_values(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "ROOT", tmp_path)
    monkeypatch.setattr(record, "commit", lambda: "abc1234")
    (tmp_path / "doc").mkdir()
    run = tmp_path / "run"
    write_values(run, ['decisions,tt,0.0,errors,schematic',
                       'offset_untrimmed_statistics,"tt, sigma of 100 samples",5.861820651,mV,schematic'])
    record.write_offset(run, 0)
    text = (tmp_path / "doc" / "offset_statistics_results.rst").read_text()
    assert "5.86 mV over 100" in text
    assert "abc1234" in text


@pytest.mark.parametrize("rows", [
    ['decisions,tt,0.0,errors,schematic'],
    ['offset_untrimmed_statistics,"tt, sigma of 100 samples",5.8,mV,schematic'] * 2,
    ['offset_untrimmed_statistics,tt sample 3,5.8,mV,schematic'],
    ['offset_untrimmed_statistics,"tt, sigma of 100 samples",nan,mV,schematic'],
])
def test_offset_without_one_sigma_fails(tmp_path, monkeypatch, rows):
    monkeypatch.setattr(record, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    write_values(tmp_path / "run", rows)
    with pytest.raises(record.RecordError):
        record.write_offset(tmp_path / "run", 0)


def test_offset_missing_values_fail(tmp_path):
    with pytest.raises(record.RecordError):
        record.write_offset(tmp_path / "absent", 0)
