import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "logic"
CASES = ROOT / "tests" / "cases" / "trim_recorded_tt.csv"
LISTED_MISSES = ROOT / "tests" / "cases" / "logic_listed_misses.txt"
RTL = [ROOT / "rtl" / "comparator_model.sv", ROOT / "rtl" / "trim_sar.sv"]

TESTBENCHES = {
    "search": {
        "sources": [BENCH_DIR / "trim_sar_tb.sv", BENCH_DIR / "trim_search_unit.sv"],
        "plusargs": [f"+cases={CASES}"],
        "listed": LISTED_MISSES,
        "count": "failures",
        "marker": "FAIL:",
        "activity": "checks",
    },
    "reset": {
        "sources": [BENCH_DIR / "trim_sar_reset_tb.sv"],
        "plusargs": [],
        "count": "unknown_outputs",
        "marker": "UNKNOWN:",
        "activity": "events",
    },
}


def parse_count(text, name):
    values = re.findall(rf"^{re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one line '{name} = N', found {len(values)}")
    value = values[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise ValueError(f"{name} is not a count: '{value}'")
    return int(value)


def read_listed(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("#")]


def judge(text, count_name, marker, activity_name, listed=()):
    count = parse_count(text, count_name)
    marked = [line.strip() for line in text.splitlines() if line.startswith(marker)]
    if len(marked) != count:
        raise ValueError(f"{count_name} = {count} but the log has {len(marked)} lines marked {marker}")
    if "FATAL" in text:
        raise ValueError("the testbench stopped on a fatal error")
    if parse_count(text, activity_name) == 0:
        raise ValueError(f"the testbench made no {activity_name}")

    # a listed miss that this run does not print counts as a failure, so the list stays true
    misses = [line for line in marked if line in listed]
    stale = [line for line in listed if line not in marked]
    for line in stale:
        print(f"FAIL: listed miss not seen in this run: {line}")
    return count - len(misses) + len(stale), misses


def run_testbench(name, setup, work):
    vvp = work / f"{name}.vvp"
    log = work / f"{name}.log"
    compile_command = ["iverilog", "-g2012", "-I", str(BENCH_DIR), "-o", str(vvp)]
    compile_command += [str(path) for path in setup["sources"] + RTL]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(vvp)] + setup["plusargs"], capture_output=True, text=True, cwd=work)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"{name}: vvp exited with {run.returncode}, see {log}")
    listed = read_listed(setup["listed"].read_text()) if "listed" in setup else []
    return judge(run.stdout, setup["count"], setup["marker"], setup["activity"], listed)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    figures = {}
    misses = []
    try:
        for name, setup in TESTBENCHES.items():
            figures[setup["count"]], found = run_testbench(name, setup, work)
            misses += found
    except (RuntimeError, ValueError, OSError) as error:
        print(f"logic bench failed: {error}")
        return 1

    for line in misses:
        print(f"listed miss, not counted: {line}")
    print(f"listed_misses = {len(misses)}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
