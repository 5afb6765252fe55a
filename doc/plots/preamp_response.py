"""Draws preamp_response.png, the loaded preamplifier's gain against frequency, from the run of
the preamp_response testbench that make plots leaves in the folder given. The PNG is generated,
so rerun make plots in place of editing it."""

import math
import sys
from pathlib import Path

from plotting import PlotError, commit, figure, main, netlist_words, number, run_conditions, save

CODES = (0, 32, 63)
STYLES = ("-", "--", ":")
HEADER = ["frequency"] + [f"gain_code{code}" for code in CODES]
MIN_POINTS = 10


def read_response(path):
    """Frequencies (Hz) and the gain (dB) at each code, from the preamp_response testbench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    if lines[0] != HEADER:
        raise PlotError(f"{path}: header {' '.join(lines[0])}, expected {' '.join(HEADER)}")

    frequencies = []
    gains = {code: [] for code in CODES}
    for line_number, cells in enumerate(lines[1:], start=2):
        where = f"{path}:{line_number}"
        if len(cells) != len(HEADER):
            raise PlotError(f"{where}: {len(cells)} columns, expected {len(HEADER)}")
        frequency = number(cells[0], where)
        if frequencies and frequency <= frequencies[-1]:
            raise PlotError(f"{where}: frequency {cells[0]} does not rise")
        frequencies.append(frequency)
        for code, cell in zip(CODES, cells[1:]):
            gains[code].append(number(cell, where))

    if len(frequencies) < MIN_POINTS:
        raise PlotError(f"{path}: {len(frequencies)} points, expected at least {MIN_POINTS}")
    if frequencies[0] <= 0:
        raise PlotError(f"{path}: frequencies must be positive")
    return frequencies, gains


def corner_frequency(frequencies, gains_db):
    """Gain at the lowest frequency and the first frequency where the gain is 3 dB below it,
    interpolated on a log frequency axis."""
    low = gains_db[0]
    target = low - 3
    for index in range(1, len(frequencies)):
        if gains_db[index] <= target:
            before, after = gains_db[index - 1], gains_db[index]
            fraction = (before - target) / (before - after)
            log_before, log_after = math.log10(frequencies[index - 1]), math.log10(frequencies[index])
            return low, 10 ** (log_before + fraction * (log_after - log_before))
    raise PlotError("the gain never falls 3 dB below its low-frequency value")


def draw(out, png):
    run_folder = Path(out) / "spec" / "preamp_response" / "tt"
    frequencies, gains = read_response(run_folder / "preamp_response.txt")
    conditions = run_conditions(run_folder)

    fig, axes = figure(f"Loaded preamplifier, differential gain, {conditions}",
                       f"signoff sim sweeps/plots.toml preamp_response --corner tt\n"
                       f"commit {commit()}, {netlist_words(out)}")
    for code, style in zip(CODES, STYLES):
        low, corner = corner_frequency(frequencies, gains[code])
        print(f"code {code}: gain_db = {low:.3f}, f3db_mhz = {corner / 1e6:.1f}")
        axes.semilogx(frequencies, gains[code], style, linewidth=1.2,
                      label=f"code {code}: {low:.2f} dB, -3 dB at {corner / 1e6:.0f} MHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.legend(loc="lower left", fontsize=8)
    save(fig, png)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: preamp_response.py RUN_OUT_FOLDER [PNG]")
    png = sys.argv[2] if len(sys.argv) == 3 else Path(__file__).parent / "preamp_response.png"
    main(lambda: draw(sys.argv[1], png))
