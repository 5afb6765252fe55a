"""Offset after the trim search over seeded untrimmed offsets, trim_sar around the real-number model."""

import argparse
import math
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweeps"))
sys.path.insert(0, str(ROOT / "benches"))
import trimlib  # noqa: E402
from record import RecordError, commit, list_table  # noqa: E402

OUT = ROOT / "build" / "trim_statistics"
MODEL_OUT = OUT / "model"
MODEL_LOG = MODEL_OUT / "spec" / "model" / "tt" / "command.log"
SAMPLES = 1000
OFFSET_SEED = 20260
NOISE_SEED = 7
BIN_MV = 0.25
HISTOGRAM_MV = 1.5
PARAMETERS = {"TRIP32_MV": "trip32_mv", "STEP_MV": "step_mv", "NOISE_MV": "noise_mv",
              "PREAMP_GAIN": "preamp_gain", "PREAMP_LIMIT_MV": "preamp_limit_mv", "T0_NS": "t0_ns",
              "TAU_NS": "tau_ns", "SWING_MV": "swing_mv", "T_META_NS": "t_meta_ns"}


def model_figures(path):
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    figures = trimlib.parse_figures(path.read_text())
    try:
        trimlib.require(figures, PARAMETERS.values())
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    return figures


def untrimmed_sigma(path):
    text = path.read_text() if path.is_file() else ""
    match = re.search(r"standard deviation of ([0-9.]+) mV over (\d+)", text)
    if not match:
        raise RecordError(f"no untrimmed sigma in {path}")
    return float(match.group(1)), int(match.group(2))


def parse_trimmed(text, count):
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "trimmed":
            continue
        if len(words) != 4:
            raise RecordError(f"garbled line: {line.strip()}")
        rows[int(words[1])] = (float(words[2]), int(words[3]))
    if sorted(rows) != list(range(count)):
        raise RecordError(f"the testbench reported {len(rows)} of {count} samples")
    return [rows[index] for index in range(count)]


def check_parameters(text, expected):
    found = [line.split()[1:] for line in text.splitlines() if line.startswith("parameters ")]
    if len(found) != 1 or len(found[0]) != len(expected):
        raise RecordError("the testbench did not report its parameters")
    for word, value in zip(found[0], expected):
        if abs(float(word) - value) > 1e-5 * max(1.0, abs(value)):
            raise RecordError(f"the testbench ran with {word} in place of {value}")


def statistics(residuals):
    count = len(residuals)
    if count < 2 or not all(math.isfinite(value) for value in residuals):
        raise RecordError("too few or non-finite residuals")
    mean = sum(residuals) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in residuals) / (count - 1))
    worst = max(residuals, key=abs)
    within = sum(1 for value in residuals if abs(value) <= 1.0) / count
    return mean, sigma, worst, within


def histogram(residuals):
    edges = [-HISTOGRAM_MV + BIN_MV * index for index in range(int(round(2 * HISTOGRAM_MV / BIN_MV)) + 1)]
    rows = [[f"below {edges[0]:+.2f}", str(sum(1 for value in residuals if value < edges[0]))]]
    for low, high in zip(edges, edges[1:]):
        rows.append([f"{low:+.2f} to {high:+.2f}", str(sum(1 for value in residuals if low <= value < high))])
    rows.append([f"{edges[-1]:+.2f} and above", str(sum(1 for value in residuals if value >= edges[-1]))])
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read the model figures of an earlier run")
    arguments = parser.parse_args()

    # model figures at tt
    if not arguments.reuse:
        command = ["signoff", "sim", "signoff/comparator.toml", "model", "--corner", "tt", "--out", str(MODEL_OUT)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "model_sim.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise RecordError(f"signoff sim of the model bench exited {result.returncode}")
    figures = model_figures(MODEL_LOG)
    sigma, seeds = untrimmed_sigma(ROOT / "doc" / "offset_statistics_results.rst")

    # offsets
    draw = random.Random(OFFSET_SEED)
    offsets = [draw.gauss(0.0, sigma) for _ in range(SAMPLES)]
    (OUT / "offsets.txt").write_text("".join(f"{offset:.6f}\n" for offset in offsets))

    # trim_sar around the model
    overrides = [f"-Ptrim_statistics_tb.{name}={figures[figure]!r}" for name, figure in PARAMETERS.items()]
    overrides.append(f"-Ptrim_statistics_tb.SEED={NOISE_SEED}")
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "trim_statistics_tb", *overrides, "-o",
                               str(OUT / "trim_statistics.vvp"), "-I", str(ROOT / "benches" / "logic"),
                               str(ROOT / "sweeps" / "trim_statistics_tb.sv"),
                               str(ROOT / "benches" / "logic" / "trim_search_unit.sv"),
                               str(ROOT / "rtl" / "comparator_model.sv"), str(ROOT / "rtl" / "trim_sar.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RecordError("iverilog failed: " + compiled.stderr.strip()[:800])
    result = subprocess.run(["vvp", "-n", "trim_statistics.vvp", f"+samples={SAMPLES}"], cwd=OUT,
                            capture_output=True, text=True, timeout=1800)
    (OUT / "trim_statistics.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise RecordError("vvp failed: " + (result.stdout + result.stderr).strip()[-800:])
    rows = parse_trimmed(result.stdout, SAMPLES)
    check_parameters(result.stdout, [figures[figure] for figure in PARAMETERS.values()])
    if any(abs(offset - drawn) > 1e-4 for (offset, _), drawn in zip(rows, offsets)):
        raise RecordError("the testbench read other offsets than were drawn")

    # The model's trip point at the trimmed code, with trim_en low, is the offset left after trim.
    trip32, step = figures["trip32_mv"], figures["step_mv"]
    residuals = [trip32 + offset + (code - 32) * step for offset, code in rows]
    codes = [code for _, code in rows]
    mean, spread, worst, within = statistics(residuals)

    summary = [
        ["Samples", f"{SAMPLES}"],
        ["Untrimmed offset sigma drawn", f"{sigma:.2f} mV"],
        ["Trip point at code 32 (model bench, tt)", f"{trip32:+.3f} mV"],
        ["Trim step", f"{step:.3f} mV"],
        ["Model noise", f"{figures['noise_mv']:.3f} mV rms"],
        ["Mean after trim", f"{mean:+.3f} mV"],
        ["Sigma after trim", f"{spread:.3f} mV"],
        ["Worst after trim", f"{worst:+.3f} mV"],
        ["Within 1 mV", f"{100 * within:.1f} %"],
        ["Codes", f"{min(codes)} to {max(codes)}"],
        ["Codes at 0 or 63", f"{sum(1 for code in codes if code in (0, 63))}"],
    ]
    text = (
        "Trim statistics results\n"
        "=======================\n\n"
        f"Generated by ``make trim-statistics`` (sweeps/trim_statistics.py) on commit {commit()}. "
        "trim_sar searched the code around the real-number model in Icarus, with the model's parameters "
        "from the model testbench at tt and its noise on. Each of the samples is an untrimmed offset drawn "
        f"from a normal distribution with the standard deviation of the trip point over {seeds} mismatch "
        "seeds (Offset statistics results), with a fixed seed. The offset after trim is the model's trip "
        "point at the code found, with trim_en low. The model trims in equal steps, so the carry error "
        "and the drift of the step are not in these figures.\n\n"
        + list_table(["Figure", "Value"], summary, [40, 20])
        + "\nOffsets after trim by interval:\n\n"
        + list_table(["Offset after trim (mV)", "Samples"], histogram(residuals), [30, 12])
    )
    (ROOT / "doc" / "trim_statistics_results.rst").write_text(text)
    print(f"mean = {mean:.4f} mV, sigma = {spread:.4f} mV, worst = {worst:.4f} mV, within 1 mV = {100 * within:.1f} %")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RecordError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trim_statistics: {error}", file=sys.stderr)
        sys.exit(1)
