"""Draws trip_code.png, the whole chain's trip point against the trim code, from the runs of the
trip_code testbench (one code a run) that make plots leaves in the folder given. The PNG is
generated, so rerun make plots in place of editing it."""

import re
import sys
from pathlib import Path

from plotting import ROOT, PlotError, commit, figure, main, netlist_words, number, run_conditions, save

sys.path.insert(0, str(ROOT / "benches"))
import modellib  # noqa: E402

FIGURE = re.compile(r"^(code|trip_mv) = (\S+)\s*$")
MIN_CODES = 3


def read_run(log):
    """Code and trip point (mV) that one run printed in its log."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            name, text = match.groups()
            if name in figures:
                raise PlotError(f"{log}: {name} printed twice")
            figures[name] = number(text, log)
    for name in ("code", "trip_mv"):
        if name not in figures:
            raise PlotError(f"{log}: no line '{name} = ...'")
    code = figures["code"]
    if code != int(code) or not 0 <= code <= 63:
        raise PlotError(f"{log}: code {code:g} is not a trim code")
    return int(code), figures["trip_mv"]


def read_trips(bench_folder):
    """Trip point (mV) by code, over the run folders of the trip_code testbench."""
    bench_folder = Path(bench_folder)
    runs = sorted(path for path in bench_folder.glob("*") if path.is_dir()) if bench_folder.is_dir() else []
    if not runs:
        raise PlotError(f"{bench_folder} holds no run")
    trips = {}
    for run in runs:
        code, trip = read_run(run / "run.log")
        if code in trips:
            raise PlotError(f"{bench_folder}: code {code} in two runs")
        trips[code] = trip
    if len(trips) < MIN_CODES:
        raise PlotError(f"{bench_folder}: {len(trips)} codes, expected at least {MIN_CODES}")
    return dict(sorted(trips.items())), runs[0]


def fit_line(trips):
    """Least-squares straight line through the trip points: (trip at code 0 in mV, step in mV a code)."""
    try:
        step, offset = modellib.line_fit(list(trips), list(trips.values()))
    except ValueError as error:
        raise PlotError(f"no line through the trip points: {error}") from None
    return offset, step


def draw(out, png):
    trips, first_run = read_trips(Path(out) / "spec" / "trip_code")
    offset, step = fit_line(trips)
    conditions = run_conditions(first_run)
    codes = list(trips)
    deviations = [trip - (offset + step * code) for code, trip in trips.items()]
    for code, trip, deviation in zip(codes, trips.values(), deviations):
        print(f"code {code}: trip_mv = {trip:.3f}, from the fit {deviation:+.3f}")
    print(f"fitted step = {step:.4f} mV, at code 0 {offset:.3f} mV")

    fig, (axes, residue) = figure(f"Trip point against trim code, whole chain, {conditions}",
                                  f"signoff sim sweeps/plots.toml trip_code --corner tt "
                                  f"--at code={','.join(map(str, codes))}\n"
                                  f"commit {commit()}, {netlist_words(out)}", heights=(3, 1))
    axes.plot(codes, list(trips.values()), "o", markersize=4, label="bisection, 0.016 mV resolution")
    axes.plot([0, 63], [offset, offset + 63 * step], "-", linewidth=1, color="0.4",
              label=f"fit: {step:.3f} mV a code, {offset:+.2f} mV at code 0")
    axes.set_ylabel("trip point (mV)")
    axes.legend(loc="upper left", fontsize=8)

    # the MSB carry lies between codes 31 and 32
    residue.plot(codes, deviations, "o-", markersize=3, linewidth=0.8)
    residue.axvline(31.5, color="0.6", linewidth=0.8, linestyle="--")
    residue.set_ylabel("from fit (mV)")
    residue.set_xlabel("trim code")
    residue.set_xlim(-2, 65)
    save(fig, png)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: trip_code.py RUN_OUT_FOLDER [PNG]")
    png = sys.argv[2] if len(sys.argv) == 3 else Path(__file__).parent / "trip_code.png"
    main(lambda: draw(sys.argv[1], png))
