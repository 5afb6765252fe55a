import math
import re
import subprocess
from pathlib import Path

SETTLE_CYCLES = 2
VOTES = 16
MAJORITY = 9
BITS = 6
CYCLES_PER_BIT = SETTLE_CYCLES + VOTES

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
FAILURES = ("simulation(s) aborted", "timestep too small", "singular matrix", "no such vector")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def require(figures, names):
    values = []
    for name in names:
        if name not in figures:
            raise ValueError(f"{name} is missing from the simulator output")
        value = figures[name]
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        values.append(value)
    return values


def log_failures(text):
    found = []
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith("error") or any(failure in lower for failure in FAILURES):
            found.append(line.strip())
    return found


def top_cell(text, name="comparator"):
    lines = []
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith((".include", ".lib")) or word == ".end":
            continue
        lines.append(line)
    body = "\n".join(lines) + "\n"
    if not re.search(rf"^\s*\.subckt\s+{name}\b", body, re.I | re.M):
        raise ValueError(f"no subcircuit {name}")
    if not re.search(r"^\s*\.ends\b", body, re.I | re.M):
        raise ValueError(f"subcircuit {name} is not closed")
    return body


def joined_cards(text):
    cards = []
    for line in text.splitlines():
        stripped = line.split(";")[0].strip()
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            cards.append(stripped)
    return cards


def subckt_ports(text, name):
    for card in joined_cards(text):
        words = card.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise ValueError(f"no subcircuit {name}")


def instance_nodes(text, top, cell):
    inside = False
    found = []
    for card in joined_cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == top
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names and names[-1].lower() == cell:
                found.append(names[:-1])
    if len(found) != 1:
        raise ValueError(f"{top} has {len(found)} instances of {cell}, expected one")
    return found[0]


def probe(node, instance, ports):
    return node if node in ports else f"{instance}.{node}"


def input_noise(onoise_total, gain):
    if not (math.isfinite(onoise_total) and math.isfinite(gain)):
        raise ValueError("noise result is not finite")
    if onoise_total <= 0 or gain <= 0:
        raise ValueError("noise and gain must be positive")
    return onoise_total / gain


def parse_steps(text):
    steps = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "step":
            continue
        if len(words) != 6:
            raise ValueError(f"garbled step line: {line.strip()}")
        name = words[1]
        mid, level, stop_reached, stop = (float(word) for word in words[2:])
        if not all(math.isfinite(value) for value in (mid, level, stop_reached, stop)):
            raise ValueError(f"step line is not finite: {line.strip()}")
        # each transient has its own stop time, so a plot left from the one before shows here
        if abs(stop_reached - stop) > 1e-13:
            raise ValueError(f"step {name} ended at {stop_reached:g} s, not {stop:g} s")
        steps.setdefault(name, []).append((mid, level))
    return steps


def parse_code_bits(text):
    found = [line.split()[1:] for line in text.splitlines() if line.startswith("code_bits")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} code_bits lines, expected one")
    levels = []
    for word in found[0]:
        value = float(word)
        if value not in (0.0, 1.0):
            raise ValueError(f"code bit {word} is neither 0 nor 1")
        levels.append(value == 1.0)
    return code_of(levels)


def logic_level(value, vdd):
    if value > 0.8 * vdd:
        return True
    if value < 0.2 * vdd:
        return False
    raise ValueError(f"{value:g} V is neither low nor high at vdd {vdd:g} V")


def trip_point(steps, vdd):
    low = [mid for mid, level in steps if not logic_level(level, vdd)]
    high = [mid for mid, level in steps if logic_level(level, vdd)]
    if not low or not high:
        raise ValueError("the trip point is outside the bracket")
    below, above = max(low), min(high)
    if below >= above:
        raise ValueError("q does not rise monotonically with the input")
    return (below + above) / 2


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise ValueError("no values")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not finite")
    return max(abs(value) for value in values)


def read_columns(path):
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path} has no header")
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise ValueError(f"{path} line {number} has {len(words)} columns, not {len(header)}")
            rows.append([float(word) for word in words])
    if not rows:
        raise ValueError(f"{path} has no data")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(header)}
    times = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path} time does not increase")
    return columns


def node_columns(path):
    """read_columns with v(node) headers named by their node."""
    return {name.removeprefix("v(").removesuffix(")"): values for name, values in read_columns(path).items()}


def sample(times, values, time):
    if not times or len(times) != len(values):
        raise ValueError("empty or uneven waveform")
    if not times[0] <= time <= times[-1]:
        raise ValueError(f"{time:g} s is outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[low]
    weight = (time - times[low]) / span
    return values[low] + weight * (values[high] - values[low])


def first_rise(times, values, threshold, after=0.0):
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        if values[index - 1] < threshold <= values[index]:
            span = values[index] - values[index - 1]
            return times[index - 1] + (threshold - values[index - 1]) / span * (times[index] - times[index - 1])
    raise ValueError("no rising crossing")


def code_of(levels):
    levels = list(levels)
    if len(levels) != BITS:
        raise ValueError(f"{len(levels)} bits, expected {BITS}")
    code = 0
    for level in levels:
        code = 2 * code + bool(level)
    return code


def bit_votes(decisions, start_edge):
    # the edge that takes start sets the trial, and the reads of the next two edges are dropped
    counts = []
    for bit in range(BITS):
        first = start_edge + bit * CYCLES_PER_BIT + SETTLE_CYCLES + 1
        window = decisions[first:first + VOTES]
        if len(window) != VOTES:
            raise ValueError(f"bit {BITS - 1 - bit} has {len(window)} decisions, expected {VOTES}")
        counts.append(sum(bool(decision) for decision in window))
    return counts


def code_from_votes(counts):
    return code_of(count >= MAJORITY for count in counts)


def split_votes(counts):
    return sum(1 for count in counts if 0 < count < VOTES)


def run_ngspice(name, text, minutes):
    deck = Path(f"{name}.sp")
    deck.write_text(text)
    log = Path(f"{name}.log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{name} simulation took longer than {minutes} minutes")
    output = log.read_text(errors="replace")
    failures = log_failures(output)
    if result.returncode != 0 or failures:
        raise RuntimeError(f"{name} simulation failed (exit {result.returncode}): " + "; ".join(failures[:5]))
    return output


def bisection(name, low, high, steps, vdd, apply, read_time, time_step, stop_step, stop_steps):
    """ngspice control lines that bisect the input at which q reads high after a transient to read_time.

    apply holds the lines that set the bracket's middle, mid, on the circuit. Each transient stops a
    little later than the one before, so that a plot left over from it shows in the step line.
    """
    bounds = [f"{bound:g}" if isinstance(bound, float) else str(bound) for bound in (low, high)]
    setting = "\n".join(f"  {line}" for line in apply)
    return f"""let lo = {bounds[0]}
let hi = {bounds[1]}
let edge_lo = lo
let edge_hi = hi
let k = 0
while k lt {steps}
  let mid = (lo + hi) / 2
{setting}
  let run = run + 1
  let stop = {read_time:g} + (run - {stop_steps} * floor(run / {stop_steps})) * {stop_step:g}
  tran {time_step} $&stop
  let level = v(q)[length(time) - 1]
  let reached = time[length(time) - 1]
  echo
  echo "step {name} $&mid $&level $&reached $&stop"
  if level gt {vdd / 2:g}
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
end
"""
