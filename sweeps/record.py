"""Runs the sweeps that stay outside CI and writes their results as reStructuredText under doc/."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAIN_CORNERS = {"tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
CROSSING_BENCHES = ["preamp_ac", "preamp_loop", "decide", "trim_range", "startup_forced", "noise"]


class RecordError(Exception):
    pass


def commit(excluded=()):
    """The short hash of HEAD, marked where tracked files other than the excluded patterns differ."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RecordError("no git commit to name")
    paths = ["--", ".", *(f":(exclude){pattern}" for pattern in excluded)] if excluded else []
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", *paths], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def signoff_sim(config, benches, corner, out, jobs, extra=()):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(jobs), "--out", str(out), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text(result.stdout + result.stderr)
    return result.returncode


def read_table(path):
    """Rows of signoff's markdown table: a dict a row, keyed by its header."""
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise RecordError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise RecordError(f"{path}: a row of {len(cells)} cells under {len(header)} headings")
        rows.append(dict(zip(header, cells)))
    return rows


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        lines.append("   * - " + row[0])
        lines += ["     - " + cell for cell in row[1:]]
    return "\n".join(lines) + "\n"


def corner_words(corner):
    words = f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C"
    if "res" in corner:
        words += f", {corner['res']} passives"
    return words


def crossings(jobs):
    config = tomllib.loads((ROOT / "sweeps" / "crossings.toml").read_text())
    corners = [corner for corner in config.get("corner", []) if corner["name"] not in MAIN_CORNERS]
    if not corners:
        raise RecordError("sweeps/crossings.toml defines no crossing")
    table = []
    failed_runs = []
    for corner in corners:
        name = corner["name"]
        out = ROOT / "build" / "crossings" / name
        status = signoff_sim("sweeps/crossings.toml", CROSSING_BENCHES, name, out, jobs)
        margins = ROOT / "build" / "crossings" / f"{name}.margins"
        status |= signoff_sim("sweeps/crossings.toml", ["preamp_margins"], name, margins, jobs, ["--schematic"])
        if status:
            failed_runs.append(name)
        for folder in (out, margins):
            try:
                rows = read_table(folder / "spec" / "table.md")
            except RecordError as error:
                table.append([name, corner_words(corner), "(no table)", "", "", str(error)])
                continue
            for row in rows:
                table.append([name, corner_words(corner), row["Row"], f"{row['Worst']} {row['Unit']}",
                              row["Limit"], row["Status"]])
    text = (f"Written by sweeps/record.py crossings from a run on commit {commit()}. "
            "Each row is the worst figure at that crossing, on the netlists named in its status.\n\n")
    if failed_runs:
        text += "signoff sim exited non-zero at: " + ", ".join(failed_runs) + ".\n\n"
    text += list_table(["Crossing", "Process, supply, temperature", "Row", "Worst", "Limit", "Status"],
                       table, [14, 20, 34, 12, 12, 16])
    (ROOT / "doc" / "crossings_results.rst").write_text(text)
    return 1 if failed_runs else 0


def offset_statistics(jobs):
    out = ROOT / "build" / "offset_statistics"
    status = signoff_sim("sweeps/offset.toml", ["trip_code"], "tt", out, jobs, ["--samples", "100"])
    write_offset(out, status)
    return status


def write_offset(out, status):
    """Writes the sigma that signoff computed over the samples of the statistics row."""
    path = out / "spec" / "values.csv"
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    with open(path, newline="") as handle:
        records = [record for record in csv.DictReader(handle) if record["row"] == "offset_untrimmed_statistics"]
    if len(records) != 1:
        raise RecordError(f"{len(records)} values of offset_untrimmed_statistics, expected one sigma")
    samples = re.search(r"sigma of (\d+) samples", records[0]["where"])
    sigma = float(records[0]["value"])
    if not samples or not math.isfinite(sigma):
        raise RecordError(f"no sigma over a count of samples in {records[0]}")
    text = (f"Written by sweeps/record.py offset from a run on commit {commit()}. "
            f"The trip point at code 32 before trim (trip_code testbench, tt) has a standard deviation of "
            f"{sigma:.2f} mV over {samples.group(1)} fixed-seed mismatch samples.")
    if status:
        text += " signoff sim exited non-zero on this run."
    (ROOT / "doc" / "offset_statistics_results.rst").write_text(text + "\n")
    print(f"offset sigma = {sigma:.3f} mV over {samples.group(1)} samples")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["crossings", "offset"])
    parser.add_argument("-j", "--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 2))
    arguments = parser.parse_args()
    run = crossings if arguments.sweep == "crossings" else offset_statistics
    return run(arguments.jobs)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError, KeyError) as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(1)
