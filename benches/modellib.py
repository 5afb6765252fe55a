import math


def finite(values, what):
    if any(value is None for value in values):
        raise ValueError(f"{what} has no value")
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{what} has a value that is not finite")
    return values


def line_fit(xs, ys):
    xs = finite(xs, "fit abscissa")
    ys = finite(ys, "fit ordinate")
    if len(xs) != len(ys) or len(xs) < 3:
        raise ValueError("a line fit needs at least three pairs")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("a line fit needs distinct abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def fit_regeneration(points, swing_mv):
    """t0 and tau of t = t0 + tau ln(swing / |v|) from (v_mv, t_ns) pairs."""
    points = list(points)
    if len(points) < 3:
        raise ValueError("the delay fit needs at least three points")
    magnitudes = [abs(value) for value in finite([v for v, _ in points], "latch input")]
    delays = finite([t for _, t in points], "delay")
    if min(magnitudes) <= 0 or min(delays) <= 0:
        raise ValueError("latch inputs and delays must be nonzero and delays positive")
    if swing_mv <= 0:
        raise ValueError("the swing must be positive")
    slope, intercept = line_fit([math.log(swing_mv / magnitude) for magnitude in magnitudes], delays)
    if slope <= 0:
        raise ValueError("the delay does not grow as the latch input falls")
    worst = max(abs(intercept + slope * math.log(swing_mv / magnitude) - delay)
                for magnitude, delay in zip(magnitudes, delays))
    return intercept, slope, worst


def regeneration_delay(v_mv, t0_ns, tau_ns, swing_mv, t_meta_ns):
    magnitude = abs(v_mv)
    if magnitude == 0:
        return t_meta_ns
    return min(t0_ns + tau_ns * math.log(swing_mv / magnitude), t_meta_ns)


def odd_part(sweep):
    """Odd part of a transfer sampled on a grid symmetric about zero, as (x, y) pairs for x > 0."""
    table = {round(x, 12): y for x, y in sweep}
    pairs = []
    for x, y in sorted(table.items()):
        if x <= 0:
            continue
        if round(-x, 12) not in table:
            raise ValueError(f"the sweep has {x:g} but not {-x:g}")
        pairs.append((x, (y - table[round(-x, 12)]) / 2))
    if not pairs:
        raise ValueError("the sweep has no positive points")
    return pairs


def tanh_transfer(x, gain, limit):
    return limit * math.tanh(gain * x / limit)


def fit_tanh(pairs, iterations=200):
    """gain and limit of y = limit tanh(gain x / limit), fitted on ln y so that every decade counts alike."""
    pairs = [(float(x), float(y)) for x, y in pairs]
    finite([value for pair in pairs for value in pair], "transfer")
    if len(pairs) < 3:
        raise ValueError("the transfer fit needs at least three points")
    if any(x <= 0 or y <= 0 for x, y in pairs):
        raise ValueError("the transfer must rise through the origin")

    def residuals(log_gain, log_limit):
        gain, limit = math.exp(log_gain), math.exp(log_limit)
        return [math.log(tanh_transfer(x, gain, limit)) - math.log(y) for x, y in pairs]

    smallest = min(pairs)
    largest = max(pairs)
    state = [math.log(smallest[1] / smallest[0]), math.log(1.05 * largest[1])]
    damping = 1e-3
    cost = sum(r * r for r in residuals(*state))
    for _ in range(iterations):
        base = residuals(*state)
        columns = []
        for index in range(2):
            moved = list(state)
            moved[index] += 1e-6
            columns.append([(after - before) / 1e-6 for after, before in zip(residuals(*moved), base)])
        a = sum(c * c for c in columns[0])
        b = sum(c * d for c, d in zip(columns[0], columns[1]))
        d = sum(c * c for c in columns[1])
        g0 = sum(c * r for c, r in zip(columns[0], base))
        g1 = sum(c * r for c, r in zip(columns[1], base))
        while True:
            a_damped, d_damped = a * (1 + damping), d * (1 + damping)
            determinant = a_damped * d_damped - b * b
            if determinant <= 0:
                damping *= 10
                continue
            step = [-(d_damped * g0 - b * g1) / determinant, -(a_damped * g1 - b * g0) / determinant]
            trial = [state[0] + step[0], state[1] + step[1]]
            trial_cost = sum(r * r for r in residuals(*trial))
            if trial_cost <= cost:
                state, cost = trial, trial_cost
                damping = max(damping / 10, 1e-9)
                break
            damping *= 10
            if damping > 1e12:
                break
        if damping > 1e12 or max(abs(s) for s in step) < 1e-10:
            break
    gain, limit = math.exp(state[0]), math.exp(state[1])
    worst = max(abs(r) for r in residuals(*state))
    return gain, limit, worst


def crossings(times, values, threshold, rising, after=-math.inf, before=math.inf):
    found = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if rising and not low < threshold <= high:
            continue
        if not rising and not low > threshold >= high:
            continue
        time = times[index - 1] + (threshold - low) / (high - low) * (times[index] - times[index - 1])
        if after < time < before:
            found.append(time)
    return found


class NoDecision(ValueError):
    """The output did not move to the expected level within the window."""


UNDECIDED_ERROR_PCT = 100.0


def edge_delay(times, clock, output, threshold, edge_after, window, rising):
    """Time from the clock rising through threshold after edge_after to the output's first crossing."""
    edges = crossings(times, clock, threshold, True, edge_after, edge_after + window)
    if not edges:
        raise ValueError(f"no clock edge between {edge_after * 1e9:.3f} and {(edge_after + window) * 1e9:.3f} ns")
    outputs = crossings(times, output, threshold, rising, edges[0], edges[0] + window)
    if not outputs:
        raise NoDecision(f"the output did not {'rise' if rising else 'fall'} within "
                         f"{window * 1e9:.2f} ns of the clock edge at {edges[0] * 1e9:.3f} ns")
    return edges[0], outputs[0] - edges[0]


def delay_errors(chain, model):
    """Signed overdrive to (chain, model, error in %), and the overdrive of the worst error."""
    if set(chain) != set(model) or not chain:
        raise ValueError("the chain and the model have different overdrives")
    rows = {}
    for overdrive in sorted(chain):
        # a decision that the chain does not make within the window counts as a full error, so the row
        # fails and the other figures are still printed
        if chain[overdrive] is None:
            (model_ns,) = finite([model[overdrive]], f"model delay at {overdrive:g} mV")
            rows[overdrive] = (None, model_ns, UNDECIDED_ERROR_PCT)
            continue
        chain_ns, model_ns = finite([chain[overdrive], model[overdrive]], f"delay at {overdrive:g} mV")
        if chain_ns <= 0 or model_ns <= 0:
            raise ValueError(f"a delay at {overdrive:g} mV is not positive")
        rows[overdrive] = (chain_ns, model_ns, 100 * abs(model_ns - chain_ns) / chain_ns)
    worst = max(rows, key=lambda overdrive: rows[overdrive][2])
    return rows, worst


def write_delays(path, rows):
    with open(path, "w") as handle:
        handle.write("overdrive_mv,chain_ns,model_ns\n")
        for overdrive in sorted(rows):
            chain_ns, model_ns, _ = rows[overdrive]
            chain_text = "undecided" if chain_ns is None else f"{chain_ns:.5f}"
            handle.write(f"{overdrive:g},{chain_text},{model_ns:.5f}\n")


def parse_model_log(text, names):
    """Delays from the model testbench's 'delay INDEX NS' lines, by sequence index."""
    delays = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "delay":
            continue
        if len(words) != 3:
            raise ValueError(f"garbled model line: {line.strip()}")
        index, value = int(words[1]), float(words[2])
        if index in delays:
            raise ValueError(f"the model reported edge {index} twice")
        delays[index] = finite([value], f"model delay at edge {index}")[0]
    missing = [index for index in names if index not in delays]
    if missing:
        raise ValueError(f"the model gave no decision at edges {missing}")
    return {names[index]: delays[index] for index in names}
