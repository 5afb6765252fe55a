"""Draws delay_overdrive.png, the clock-to-q delay of the transistor chain and of the model against
overdrive, from the delays.csv that the model testbench writes into its run folder under the folder
given. The PNG is generated, so rerun make plots in place of editing it."""

import csv
import sys
from pathlib import Path

from plotting import PlotError, commit, figure, main, netlist_words, number, run_conditions, save

HEADER = ["overdrive_mv", "chain_ns", "model_ns"]
RANGE_MV = (0.8, 125)
MARKERS = {"chain": ("o", "C0"), "model": ("s", "C1")}


def read_delays(path):
    """Rows of (overdrive in mV, chain delay in ns, model delay in ns) from delays.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = [row for row in csv.reader(handle) if any(cell.strip() for cell in row)]
    if not rows:
        raise PlotError(f"{path} is empty")
    if [cell.strip() for cell in rows[0]] != HEADER:
        raise PlotError(f"{path}: header {','.join(rows[0])}, expected {','.join(HEADER)}")

    delays = []
    for line_number, row in enumerate(rows[1:], start=2):
        where = f"{path}:{line_number}"
        if len(row) != len(HEADER):
            raise PlotError(f"{where}: {len(row)} columns, expected {len(HEADER)}")
        overdrive, chain, model = (number(cell.strip(), where) for cell in row)
        if overdrive == 0:
            raise PlotError(f"{where}: zero overdrive")
        if chain <= 0 or model <= 0:
            raise PlotError(f"{where}: a delay that is not positive")
        delays.append((overdrive, chain, model))
    if not delays:
        raise PlotError(f"{path} holds a header and no row")
    return delays


def find_delays(out):
    """The delays.csv of the nominal tt run under signoff's output folder."""
    found = sorted(Path(out).glob("spec/*/*/delays.csv"))
    if not found:
        raise PlotError(f"no delays.csv under {out}/spec, so the model testbench wrote none")
    nominal = [path for path in found if path.parent.name == "tt"]
    if len(found) > 1 and len(nominal) != 1:
        raise PlotError(f"{len(found)} delays.csv files under {out}/spec and no single one at tt")
    return nominal[0] if len(found) > 1 else found[0]


def draw(out, png):
    path = find_delays(out)
    delays = read_delays(path)
    conditions = run_conditions(path.parent)

    fig, axes = figure(f"Clock-to-q delay against overdrive, {conditions}",
                       f"signoff sim signoff/comparator.toml model --corner tt\n"
                       f"commit {commit()}, {netlist_words(out)}")
    for column, name in ((1, "chain"), (2, "model")):
        marker, colour = MARKERS[name]
        for sign, words, fill in ((1, "positive", colour), (-1, "negative", "none")):
            points = sorted((abs(row[0]), row[column]) for row in delays if row[0] * sign > 0)
            if points:
                axes.plot([point[0] for point in points], [point[1] for point in points], marker=marker,
                          markersize=5, linestyle="-" if name == "model" else "none", linewidth=0.8,
                          color=colour, markerfacecolor=fill, label=f"{name}, {words} overdrive")
    axes.set_xscale("log")
    axes.set_xlim(*RANGE_MV)
    axes.set_xlabel("overdrive magnitude (mV)")
    axes.set_ylabel("clock-to-q delay (ns)")
    axes.legend(loc="upper right", fontsize=8)
    save(fig, png)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: delay_overdrive.py RUN_OUT_FOLDER [PNG]")
    png = sys.argv[2] if len(sys.argv) == 3 else Path(__file__).parent / "delay_overdrive.png"
    main(lambda: draw(sys.argv[1], png))
