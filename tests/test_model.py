import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import modellib  # noqa: E402

T0, TAU, SWING = 0.82, 0.071, 300.0
INPUTS_MV = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 300]


def synthetic_delays(t0=T0, tau=TAU, swing=SWING):
    return [(sign * v, t0 + tau * math.log(swing / v)) for v in INPUTS_MV for sign in (1, -1)]


# regeneration fit
def test_regeneration_recovered():
    t0, tau, misfit = modellib.fit_regeneration(synthetic_delays(), SWING)
    assert t0 == pytest.approx(T0, abs=1e-6)
    assert tau == pytest.approx(TAU, abs=1e-6)
    assert misfit < 1e-9


def test_regeneration_swing_moves_t0_only():
    t0, tau, _ = modellib.fit_regeneration(synthetic_delays(), 2 * SWING)
    assert tau == pytest.approx(TAU, abs=1e-6)
    assert t0 == pytest.approx(T0 - TAU * math.log(2), abs=1e-6)


def test_regeneration_catches_doubled_tau():
    _, tau, _ = modellib.fit_regeneration(synthetic_delays(tau=2 * TAU), SWING)
    assert tau == pytest.approx(2 * TAU, rel=1e-6)


def test_regeneration_rejects_delay_falling_with_input():
    points = [(v, T0 - TAU * math.log(SWING / v)) for v in INPUTS_MV]
    with pytest.raises(ValueError):
        modellib.fit_regeneration(points, SWING)


@pytest.mark.parametrize("points", [
    [],
    [(1.0, 1.0), (2.0, 0.9)],
    [(0.0, 1.0), (2.0, 0.9), (4.0, 0.8)],
    [(1.0, float("nan")), (2.0, 0.9), (4.0, 0.8)],
    [(1.0, -1.0), (2.0, 0.9), (4.0, 0.8)],
])
def test_regeneration_rejects_garbled_points(points):
    with pytest.raises(ValueError):
        modellib.fit_regeneration(points, SWING)


def test_regeneration_delay_clips_at_meta():
    assert modellib.regeneration_delay(1.0, T0, TAU, SWING, 5.0) == pytest.approx(T0 + TAU * math.log(300))
    assert modellib.regeneration_delay(-1.0, T0, TAU, SWING, 5.0) == pytest.approx(T0 + TAU * math.log(300))
    assert modellib.regeneration_delay(1e-12, T0, TAU, SWING, 1.5) == 1.5
    assert modellib.regeneration_delay(0.0, T0, TAU, SWING, 1.5) == 1.5


# preamplifier transfer
def tanh_sweep(gain, limit, offset=0.0, step=0.0005):
    count = int(round(0.4 / step))
    return [(round(k * step, 9), modellib.tanh_transfer(k * step, gain, limit) + offset)
            for k in range(-count, count + 1)]


def test_tanh_recovered():
    pairs = [(x, y) for x, y in modellib.odd_part(tanh_sweep(3.4, 0.28)) if x >= 0.001]
    gain, limit, misfit = modellib.fit_tanh(pairs)
    assert gain == pytest.approx(3.4, rel=1e-4)
    assert limit == pytest.approx(0.28, rel=1e-4)
    assert misfit < 1e-6


def test_tanh_odd_part_removes_offset():
    pairs = [(x, y) for x, y in modellib.odd_part(tanh_sweep(2.0, 0.5, offset=0.01)) if x >= 0.001]
    gain, limit, _ = modellib.fit_tanh(pairs)
    assert gain == pytest.approx(2.0, rel=1e-4)
    assert limit == pytest.approx(0.5, rel=1e-4)


def test_tanh_sign_swapped_fails():
    pairs = [(x, -y) for x, y in modellib.odd_part(tanh_sweep(3.4, 0.28)) if x >= 0.001]
    with pytest.raises(ValueError):
        modellib.fit_tanh(pairs)


def test_odd_part_needs_symmetric_sweep():
    sweep = [(0.001, 0.003), (0.002, 0.006), (-0.001, -0.003)]
    with pytest.raises(ValueError):
        modellib.odd_part(sweep)


# delays from waveforms
def square_waves(edge_at, output_at, rising, step=1e-12, stop=5e-9, vdd=1.8):
    times = [k * step for k in range(int(stop / step))]
    clock = [vdd if t >= edge_at else 0.0 for t in times]
    if rising:
        output = [vdd if t >= output_at else 0.0 for t in times]
    else:
        output = [0.0 if t >= output_at else vdd for t in times]
    return times, clock, output


@pytest.mark.parametrize("rising", [True, False])
def test_edge_delay_known(rising):
    times, clock, output = square_waves(2.5e-9, 3.7e-9, rising)
    edge, delay = modellib.edge_delay(times, clock, output, 0.9, 2.0e-9, 2.5e-9, rising)
    assert edge == pytest.approx(2.5e-9, abs=2e-12)
    assert delay == pytest.approx(1.2e-9, abs=2e-12)


def test_edge_delay_wrong_direction_fails():
    times, clock, output = square_waves(2.5e-9, 3.7e-9, True)
    with pytest.raises(ValueError):
        modellib.edge_delay(times, clock, output, 0.9, 2.0e-9, 2.5e-9, False)


def test_edge_delay_without_clock_fails():
    times, clock, output = square_waves(4.9e-9, 4.95e-9, True)
    with pytest.raises(ValueError):
        modellib.edge_delay(times, clock, output, 0.9, 0.0, 2.5e-9, True)


# delay error
def test_delay_error_known_pair():
    rows, worst = modellib.delay_errors({1: 2.0}, {1: 2.3})
    assert rows[1][2] == pytest.approx(15.0)
    assert worst == 1


@pytest.mark.parametrize("order", [1, -1])
def test_delay_error_worst_in_both_orders(order):
    chain = {1: 1.5, 2: 1.4, -1: 1.5}
    model = {1: 1.5 * 1.02, 2: 1.4, -1: 1.5 * 0.9}
    if order < 0:
        model = {1: 1.5 * 0.9, 2: 1.4, -1: 1.5 * 1.02}
    rows, worst = modellib.delay_errors(chain, model)
    assert worst == (-1 if order > 0 else 1)
    assert rows[worst][2] == pytest.approx(10.0)


def test_undecided_chain_is_a_full_error():
    rows, worst = modellib.delay_errors({1: None, 2: 1.4}, {1: 1.5, 2: 1.45})
    assert worst == 1
    assert rows[1] == (None, 1.5, 100.0)
    with pytest.raises(ValueError):
        modellib.delay_errors({1: None}, {1: None})


def test_undecided_chain_in_delays_csv(tmp_path):
    rows, _ = modellib.delay_errors({1: None, -1: 1.6}, {1: 1.4, -1: 1.7})
    path = tmp_path / "delays.csv"
    modellib.write_delays(path, rows)
    assert path.read_text().splitlines()[1:] == ["-1,1.60000,1.70000", "1,undecided,1.40000"]


def test_delay_error_below_chain_counts():
    rows, _ = modellib.delay_errors({5: 2.0}, {5: 1.0})
    assert rows[5][2] == pytest.approx(50.0)


@pytest.mark.parametrize("chain, model", [
    ({}, {}),
    ({1: 1.0}, {2: 1.0}),
    ({1: 1.0}, {1: float("nan")}),
    ({1: 0.0}, {1: 1.0}),
])
def test_delay_error_rejects_bad_input(chain, model):
    with pytest.raises(ValueError):
        modellib.delay_errors(chain, model)


def test_delays_csv(tmp_path):
    rows, _ = modellib.delay_errors({1: 1.5, -1: 1.6}, {1: 1.4, -1: 1.7})
    path = tmp_path / "delays.csv"
    modellib.write_delays(path, rows)
    assert path.read_text().splitlines() == ["overdrive_mv,chain_ns,model_ns", "-1,1.60000,1.70000",
                                             "1,1.50000,1.40000"]


# model testbench log
def test_model_log_parsed():
    delays = modellib.parse_model_log("VCD info\ndelay 1 1.2345\ndelay 3 1.5\n", {1: 5, 3: -5})
    assert delays == {5: 1.2345, -5: 1.5}


@pytest.mark.parametrize("text", [
    "delay 1 1.2\n",
    "delay 1 1.2\ndelay 3\n",
    "delay 1 1.2\ndelay 3 x\n",
    "delay 1 1.2\ndelay 3 1.0\ndelay 3 1.1\n",
    "delay 1 1.2\ndelay 3 nan\n",
])
def test_model_log_garbled_fails(text):
    with pytest.raises(ValueError):
        modellib.parse_model_log(text, {1: 5, 3: -5})
