"""Decision checks of the decide bench, read from its wrdata file."""

import math
import os
import re
import sys

import trimlib

SEQUENCE_MV = (-400.0, 2.0, 400.0, -2.0, -400.0, 2.0, 400.0, -2.0)
COLUMNS = ("q", "qb", "clk", "hp", "hn", "outp", "outn", "latch_clk")
SETTLE_FRACTION = 0.1


class MeasureError(Exception):
    pass


def read_wrdata(path, names=COLUMNS):
    """Columns of an ngspice wrdata file: a time and a value column per vector."""
    time = []
    values = {name: [] for name in names}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
            time.append(numbers[0])
            for index, name in enumerate(names):
                values[name].append(numbers[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: no waveform")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time is not increasing")
    return time, values


def read_figure(log_text, name):
    """The last 'name = number' line of a run log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log_text, re.MULTILINE)
    if not found:
        raise MeasureError(f"no line '{name} = number' in the log")
    return float(found[-1])


def value_at(time, wave, at):
    """Linear interpolation of a waveform at one instant."""
    try:
        return trimlib.sample(time, wave, at)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def rising_crossing(time, wave, level, start, stop):
    """First upward crossing of a level inside a window."""
    for index in range(1, len(time)):
        if time[index] < start or time[index - 1] > stop:
            continue
        if wave[index - 1] < level <= wave[index]:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return time[index - 1] + share * (time[index] - time[index - 1])
    raise MeasureError(f"no rising crossing of {level:g} V between {start:g} and {stop:g} s")


def settle_time(time, wave, rail, vdd, start, stop):
    """Last instant in the window at which the wave is further than 10 % of vdd from its rail."""
    band = SETTLE_FRACTION * vdd
    last = start
    for index in range(len(time)):
        if start <= time[index] <= stop and abs(wave[index] - rail) > band:
            last = time[index]
    return last


def check_sequence(time, waves, period, vdd, trip_mv, static_mv=0.0, sequence=SEQUENCE_MV):
    """Errors, settle margin, hold error and preamplifier residue of the decision sequence.

    The residue is the preamplifier output at the latch instant less its output with the input
    held at the trip point, signed so that a positive residue points toward the right decision.
    """
    errors = 0
    margins = []
    hold_errors = []
    residues = []
    for index, overdrive in enumerate(sequence):
        sample = (index + 0.5) * period
        read = sample + period
        expect_high = overdrive > 0
        q = value_at(time, waves["q"], read)
        qb = value_at(time, waves["qb"], read)
        high, low = (q, qb) if expect_high else (qb, q)
        if not (high > (1 - SETTLE_FRACTION) * vdd and low < SETTLE_FRACTION * vdd):
            errors += 1
            continue
        q_rail = vdd if expect_high else 0.0
        settled = max(settle_time(time, waves["q"], q_rail, vdd, sample, read),
                      settle_time(time, waves["qb"], vdd - q_rail, vdd, sample, read))
        margins.append(read - settled)
        if abs(overdrive) < 10:
            decide = rising_crossing(time, waves["latch_clk"], vdd / 2, sample, read)
            held = value_at(time, waves["hp"], decide) - value_at(time, waves["hn"], decide)
            hold_errors.append(abs(1000 * held - (trip_mv + overdrive)))
            out = value_at(time, waves["outp"], decide) - value_at(time, waves["outn"], decide)
            residues.append(math.copysign(1, overdrive) * (1000 * out - static_mv))
    return {
        "errors": errors,
        "settle_margin_ps": min(margins) * 1e12 if margins else None,
        "hold_error_mv": max(hold_errors) if hold_errors else None,
        "residue_mv": min(residues) if residues else None,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    with open(os.path.join(folder, "run.log")) as handle:
        log_text = handle.read()
    period = read_figure(log_text, "decide_period_ns") * 1e-9
    trip_mv = read_figure(log_text, "trip_mv")
    static_mv = read_figure(log_text, "static_mv")
    time, waves = read_wrdata(os.path.join(folder, "decide.dat"))
    figures = check_sequence(time, waves, period, vdd, trip_mv, static_mv)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
