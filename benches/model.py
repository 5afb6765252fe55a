import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modellib
import trimlib

PERIOD_NS = 5.0
PERIOD = PERIOD_NS * 1e-9
TRIP_READ = 1.4 * PERIOD
STOP_STEP = 20e-12
STOP_STEPS = 50

# trip searches: (name, code, narrow bracket about the code-32 trip point or about 0, steps)
WIDE = 0.128
WIDE_STEPS = 12
SEARCHES = [
    ("code32", 32, ("-0.024", "0.024"), 9),
    ("code31", 31, ("-0.064", "0.064"), 11),
    ("code0", 0, ("trip32 - 0.044", "trip32 - 0.020"), 9),
    ("code63", 63, ("trip32 + 0.020", "trip32 + 0.044"), 9),
]

FULL_SCALE = 0.4
OVERDRIVES_MV = [1, 2, 5, 10, 20, 50, 100]
HOLD = 100e-12

TRANSFER_POINTS_MV = [1, 2, 5, 10, 20, 50, 100, 200, 400]
# below 1 mV the latch at ss_cold resolves after the clock has fallen (2.95 ns at 0.1 mV) or not at all
LATCH_INPUTS_MV = [1, 2, 5, 10, 20, 50, 100, 200, 300]
SWING_MV = max(LATCH_INPUTS_MV)
LATCH_BRACKET = 0.008
LATCH_STEPS = 10
LATCH_CHANGE = 150e-12
CAP_FREQUENCY = 1e9


def initial_state(vdd):
    # A single decision is read after the operating point, where the sr_latch sits halfway. A decision
    # too close to the trip point to resolve before the latch resets would leave q there, so q starts low.
    return f".ic v(q)=0 v(qb)={vdd:g}"


def deck(title, header, cells, *parts):
    return "\n".join([title, f".include {header}", f".include {cells}", *parts, ".end", ""])


def bisection(name, low, high, steps, vdd, parameter="trip"):
    return trimlib.bisection(name, low, high, steps, vdd, [f"alterparam {parameter} = $&mid", "reset"], TRIP_READ,
                             "10p", STOP_STEP, STOP_STEPS)


def trip_control(vdd):
    lines = [".control", "set num_threads=1", "save v(q)"]
    lines += [f"let {vector} = 0" for vector in "lo hi edge_lo edge_hi k mid run stop level reached trip32".split()]
    for name, code, (low, high), steps in SEARCHES:
        lines += [f"* code {code}", f"alterparam code = {code}", bisection(name, low, high, steps, vdd)]
        # a trip point outside the narrow bracket, as under a trim fault, is searched again over a wide one
        centre = "0" if code in (31, 32) else "trip32"
        lines += ["if (lo = edge_lo) or (hi = edge_hi)",
                  bisection(name, f"{centre} - {WIDE}", f"{centre} + {WIDE}", WIDE_STEPS, vdd), "end"]
        if code == 32:
            lines += ["let trip32 = (lo + hi) / 2"]
    lines += [".endc"]
    return "\n".join(lines)


def trip_points(output, vdd):
    steps = trimlib.parse_steps(output)
    trips = {}
    for name, code, _, count in SEARCHES:
        points = steps.get(name, [])
        if len(points) not in (count, count + WIDE_STEPS):
            raise RuntimeError(f"{len(points)} bisection steps at code {code}, expected {count} or "
                               f"{count + WIDE_STEPS}")
        trips[code] = 1e3 * trimlib.trip_point(points, vdd)
    return trips


def transfer_inputs():
    return [sign * 1e-3 * point for point in TRANSFER_POINTS_MV for sign in (1, -1)]


def transfer_control():
    # one operating point a input, because a .dc sweep of the loaded preamp falls back on gmin stepping
    # at almost every point and takes minutes
    lines = [".control", "set num_threads=1", "op", "let cm_v = (v(op) + v(on)) / 2", "print cm_v",
             "alter vlatch_cm dc = $&cm_v",
             "ac lin 1 1meg 1meg", "let zout_ohm = real(v(on) - v(op))", "print zout_ohm",
             f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
             f"let loaded_ff = 1e15 * imag(1 / (v(on) - v(op))) / {2 * math.pi * CAP_FREQUENCY:g}",
             f"let latch_ff = 1e15 * imag(1 / (v(lzn) - v(lzp))) / {2 * math.pi * CAP_FREQUENCY:g}",
             "print loaded_ff latch_ff"]
    for value in transfer_inputs():
        lines += [f"alter vdiff dc = {value:g}", "op", "let dout = v(op) - v(on)",
                  f'echo "transfer {value:g} $&dout"']
    lines += [".endc"]
    return "\n".join(lines)


def transfer_deck(root, header, cells):
    return deck(
        "* model preamplifier transfer and output impedance at code 32", header, cells,
        f".include {root / 'benches' / 'preamp_load.inc'}", ".param vcm=0.5",
        "vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "vdiff diff 0 dc 0",
        "epos ip 0 vol='vcm + v(diff)/2'", "eneg in 0 vol='vcm - v(diff)/2'",
        "xpre ip in op on op on hi 0 0 0 0 0 vdd 0 loaded_preamp",
        "* 1 A ac into on and out of op",
        "iout op on dc 0 ac 1",
        "",
        "* the latch alone as it loads the preamp, whose share of the output capacitance the latch bench",
        "* adds itself",
        "vlatch_cm latch_cm 0 0.9", "rlzp latch_cm lzp 1g", "rlzn latch_cm lzn 1g", "ilz lzp lzn dc 0 ac 1",
        "xlz lzp lzn vdd lz_sb lz_rb vdd 0 latch", "vlzs vdd xlz.out_s 0", "vlzr vdd xlz.out_r 0",
        transfer_control())


def transfer_fit(output):
    sweep = []
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == "transfer":
            if len(words) != 3:
                raise ValueError(f"garbled transfer line: {line.strip()}")
            sweep.append((round(float(words[1]), 9), float(words[2])))
    if sorted(x for x, _ in sweep) != sorted(round(x, 9) for x in transfer_inputs()):
        raise ValueError("the transfer run did not give every input")
    return modellib.fit_tanh(modellib.odd_part(sweep))


def noise_deck(root, header, cells):
    text = (root / "benches" / "noise.sp").read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include ../cells")]
    load = str(root / "benches" / "preamp_load.inc")
    body = [f".include {load}" if line.strip().lower() == ".include preamp_load.inc" else line for line in body]
    if not any(line.startswith(".include /") for line in body):
        raise RuntimeError("noise.sp no longer includes preamp_load.inc")
    if body[-1].strip().lower() == ".end":
        body = body[:-1]
    return deck("* model noise, the three .noise estimates of the noise bench", header, cells, *body)


def latch_sequence():
    # a decision at each magnitude with either sign, after a low one, so q changes on every edge
    values = [-1e-3 * max(LATCH_INPUTS_MV)]
    for magnitude in LATCH_INPUTS_MV:
        values += [1e-3 * magnitude, -1e-3 * magnitude]
    return values


def latch_deck(header, cells, common, resistance, capacitance, vdd, offset=None):
    """Latch bench, searching the latch's own trip point when offset is None."""
    values = latch_sequence()
    if offset is None:
        stimulus = "vdiff ldiff 0 dc 0"
        control = ["save v(q)", "let lo = 0", "let hi = 0", "let edge_lo = 0", "let edge_hi = 0", "let k = 0",
                   "let mid = 0", "let run = 0", "let stop = 0", "let level = 0", "let reached = 0",
                   bisection("latch", -LATCH_BRACKET, LATCH_BRACKET, LATCH_STEPS, vdd, "offset")]
        offset = 0.0
    else:
        points = [f"0 {values[0]:g}"]
        for index, value in enumerate(values[1:], start=1):
            change = index * PERIOD + LATCH_CHANGE
            points.append(f"{change:g} {values[index - 1]:g} {change + 100e-12:g} {value:g}")
        stimulus = "vdiff ldiff 0 pwl(" + " ".join(points) + ")"
        stop = (len(values) + 0.1) * PERIOD
        control = ["save v(clk) v(q)", f"tran 5p {stop:g}", "set wr_singlescale", "set wr_vecnames",
                   "wrdata latch.txt v(clk) v(q)"]
    return deck(
        "* clock to q of clock_gen, latch and sr_latch, latch inputs through the preamp output impedance",
        header, cells,
        f".param vlcm={common:.6g} offset={offset:.6g}",
        "vdd vdd 0 {vdd}",
        f"vclk clk_src 0 pulse(0 {{vdd}} {PERIOD / 2 - 25e-12:g} 50p 50p {PERIOD / 2 - 50e-12:g} {PERIOD:g})",
        "rclk clk_src clk 100",
        "xclock clk track track_b latch_clk vdd 0 clock_gen",
        stimulus,
        "elp lp_src 0 vol='vlcm + (v(ldiff) + offset)/2'",
        "eln ln_src 0 vol='vlcm - (v(ldiff) + offset)/2'",
        "",
        "* preamp output, one side of its differential resistance and capacitance",
        f"rlp lp_src linp {resistance / 2:.6g}",
        f"rln ln_src linn {resistance / 2:.6g}",
        f"clp linp 0 {2 * capacitance:.6g}",
        f"cln linn 0 {2 * capacitance:.6g}",
        "xlatch linp linn latch_clk sb rb vdd 0 latch",
        "xsr sb rb q qb vdd 0 sr_latch",
        initial_state(vdd),
        "",
        "* wire loads of the top cell and the output loads",
        "ctrack track 0 6f", "ctrack_b track_b 0 6f", "clatch_clk latch_clk 0 4f",
        "cwire_p linp 0 4f", "cwire_n linn 0 4f", "csb sb 0 1f", "crb rb 0 1f",
        "cq q 0 20f", "cqb qb 0 20f",
        "",
        ".control", "set num_threads=1", *control, ".endc")


def latch_delays(path, vdd):
    data = trimlib.node_columns(path)
    values = latch_sequence()
    points = []
    for index in range(1, len(values)):
        # an input the latch does not resolve before its reset is past the metastable limit, so it is left
        # out of the fit
        try:
            _, delay = modellib.edge_delay(data["time"], data["clk"], data["q"], vdd / 2, (index + 0.3) * PERIOD,
                                           PERIOD / 2, values[index] > 0)
        except modellib.NoDecision as undecided:
            print(f"latch at {1e3 * values[index]:g} mV, left out of the fit: {undecided}")
            continue
        points.append((1e3 * values[index], 1e9 * delay))
    return points


def chain_sequence():
    # every overdrive follows a full-scale input of the other sign
    values = []
    overdrives = {}
    for overdrive in OVERDRIVES_MV:
        for sign in (1, -1):
            values.append(-sign * FULL_SCALE)
            overdrives[len(values)] = sign * overdrive
            values.append(sign * 1e-3 * overdrive)
    return values, overdrives


def chain_deck(header, cells, top, root, trip):
    values, _ = chain_sequence()
    points = [f"0 {values[0]:g}"]
    for index in range(1, len(values)):
        change = (index - 0.5) * PERIOD + HOLD
        points.append(f"{change:g} {values[index - 1]:g} {change + 100e-12:g} {values[index]:g}")
    stop = (len(values) + 0.1) * PERIOD
    probes = "v(clk) v(q) v(xdut.outp) v(xdut.outn) v(xdut.latch_clk)"
    return deck(
        "* chain delay after a full-scale input of the other sign", header, cells, top,
        f".param period_ns={PERIOD_NS:g}",
        "vseq seq_src 0 pwl(" + " ".join(points) + ")",
        f".include {root / 'benches' / 'chain.inc'}",
        ".control", "set num_threads=1", f"save {probes}", f"alterparam trip = {trip:.6g}", "reset",
        f"tran 10p {stop:g}", "set wr_singlescale", "set wr_vecnames", f"wrdata chain.txt {probes}", ".endc")


def chain_delays(path, vdd):
    data = trimlib.node_columns(path)
    times = data["time"]
    _, overdrives = chain_sequence()
    delays = {}
    residues = {}
    for index, overdrive in overdrives.items():
        try:
            edge, delay = modellib.edge_delay(times, data["clk"], data["q"], vdd / 2, (index + 0.3) * PERIOD,
                                              PERIOD / 2, overdrive > 0)
        except modellib.NoDecision as undecided:
            print(f"chain at {overdrive:g} mV: {undecided}")
            delays[overdrive] = None
            residues[overdrive] = None
            continue
        latch_edge = modellib.crossings(times, data["xdut.latch_clk"], vdd / 2, True, edge, edge + PERIOD / 2)
        if not latch_edge:
            raise RuntimeError(f"latch_clk did not rise after the edge at {edge * 1e9:.2f} ns")
        residue = (trimlib.sample(times, data["xdut.outp"], latch_edge[0])
                   - trimlib.sample(times, data["xdut.outn"], latch_edge[0]))
        delays[overdrive] = 1e9 * delay
        residues[overdrive] = 1e3 * residue
    return delays, residues


def model_bench(parameters, trip_mv, vdd):
    values, overdrives = chain_sequence()
    assignments = ",\n".join(f"      .{name}({value})" for name, value in parameters.items())
    sequence = "\n".join(f"    inputs[{index}] = {value:g};" for index, value in enumerate(values))
    indices = " || ".join(f"index == {index}" for index in overdrives)
    return f"""`timescale 1ns / 1ps

module model_bench;
  localparam int COUNT = {len(values)};
  localparam real TRIP = {1e-3 * trip_mv:.6g};
  real inputs[COUNT];

  logic clk = 1'b0;
  logic q, qb;
  real vinp = 0.5, vinn = 0.5;
  real edge_time;
  int index = -1;

  comparator_model #(
{assignments}
  ) dut (
      .vinp(vinp), .vinn(vinn), .vcm_p(0.5), .vcm_n(0.5), .clk(clk), .ibias(10e-6),
      .trim(6'd32), .trim_en(1'b0), .q(q), .qb(qb), .vdd({vdd:g}), .vss(0.0)
  );

  always #({PERIOD_NS / 2:g}) clk = !clk;

  // inputs change {1e9 * HOLD:g} ns after each rising edge, as in the transistor bench
  task automatic apply(input real value);
    vinp = 0.5 + (TRIP + value) / 2;
    vinn = 0.5 - (TRIP + value) / 2;
  endtask

  initial begin
{sequence}
    apply(inputs[0]);
    for (int k = 0; k < COUNT; k++) begin
      @(posedge clk);
      edge_time = $realtime;
      index = k;
      #({1e9 * HOLD:g});
      if (k + 1 < COUNT) apply(inputs[k + 1]);
    end
    #({PERIOD_NS:g});
    $finish;
  end

  always @(q) if ({indices}) $display("delay %0d %0.4f", index, $realtime - edge_time);
endmodule
"""


def run_model(root, parameters, trip_mv, vdd, overdrives):
    Path("model_bench.sv").write_text(model_bench(parameters, trip_mv, vdd))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model_bench.vvp", "model_bench.sv",
                               str(root / "rtl" / "comparator_model.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError("iverilog failed: " + compiled.stderr.strip()[:500])
    result = subprocess.run(["vvp", "-n", "model_bench.vvp"], capture_output=True, text=True, timeout=120)
    Path("model_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError("vvp failed: " + (result.stdout + result.stderr).strip()[-500:])
    return modellib.parse_model_log(result.stdout, overdrives)


def main():
    root = Path.cwd()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    os.chdir(work)
    top = trimlib.top_cell((root / "cells" / "comparator.spice").read_text())
    chain = f".include {root / 'benches' / 'chain.inc'}"

    # trip points and step
    output = trimlib.run_ngspice("trip", deck("* model trip points at codes 32, 31, 0 and 63", header, cells, top,
                                      f".param period_ns={PERIOD_NS:g}", "vseq seq_src 0 0", chain,
                                      initial_state(vdd),
                                      trip_control(vdd)), 12)
    trips = trip_points(output, vdd)
    step_mv = (trips[63] - trips[0]) / 63

    # preamplifier transfer, output resistance and common mode at code 32
    output = trimlib.run_ngspice("transfer", transfer_deck(root, header, cells), 5)
    common, resistance, loaded_ff, latch_ff = trimlib.require(
        trimlib.parse_figures(output), ["cm_v", "zout_ohm", "loaded_ff", "latch_ff"])
    capacitance = 1e-15 * (loaded_ff - latch_ff)
    if not 0.2 < common < vdd or not 10 < resistance < 1e6 or not 0 < capacitance < 1e-12:
        raise RuntimeError(f"preamp output common mode {common:g} V, resistance {resistance:g} ohm or "
                           f"capacitance {capacitance:g} F is implausible")
    gain, limit, transfer_misfit = transfer_fit(output)

    # noise estimate
    output = trimlib.run_ngspice("noise", noise_deck(root, header, cells), 5)
    noise = trimlib.parse_figures(output)
    noise_mv, latch_noise_mv, noise_gain = trimlib.require(noise, ["total_mv", "latch_mv", "gain"])

    # clock to q against the latch input
    output = trimlib.run_ngspice("latch_trip", latch_deck(header, cells, common, resistance, capacitance, vdd), 5)
    latch_points = trimlib.parse_steps(output).get("latch", [])
    if len(latch_points) != LATCH_STEPS:
        raise RuntimeError(f"{len(latch_points)} steps in the latch trip search, expected {LATCH_STEPS}")
    latch_trip = trimlib.trip_point(latch_points, vdd)
    trimlib.run_ngspice("latch", latch_deck(header, cells, common, resistance, capacitance, vdd, latch_trip), 5)
    points = latch_delays("latch.txt", vdd)
    t0, tau, delay_misfit = modellib.fit_regeneration(points, SWING_MV)
    # Below the latch's own input noise the decision is random and the mean delay stops growing, so the
    # delay is clipped there, and at the end of the clock's high phase, when the latch is reset.
    latch_input_noise_mv = latch_noise_mv * noise_gain
    t_meta = min(modellib.regeneration_delay(latch_input_noise_mv, t0, tau, SWING_MV, math.inf), PERIOD_NS / 2)

    # transistor chain after a full-scale input of the other sign
    trimlib.run_ngspice("chain", chain_deck(header, cells, top, root, 1e-3 * trips[32]), 20)
    chain_ns, residues = chain_delays("chain.txt", vdd)

    # The model runs without noise because the transient has no device noise to compare with.
    parameters = {"TRIP32_MV": f"{trips[32]:.5f}", "STEP_MV": f"{step_mv:.5f}", "NOISE_MV": "0.0",
                  "PREAMP_GAIN": f"{gain:.5f}", "PREAMP_LIMIT_MV": f"{1e3 * limit:.4f}",
                  "T0_NS": f"{t0:.5f}", "TAU_NS": f"{tau:.5f}", "SWING_MV": f"{SWING_MV:.4f}",
                  "T_META_NS": f"{t_meta:.5f}"}
    _, overdrives = chain_sequence()
    model_ns = run_model(root, parameters, trips[32], vdd, overdrives)
    rows, worst = modellib.delay_errors(chain_ns, model_ns)
    modellib.write_delays("delays.csv", rows)

    with open("model_detail.txt", "w") as handle:
        handle.write("latch_input_mv delay_ns\n")
        handle.writelines(f"{v:g} {t:.4f}\n" for v, t in points)
        handle.write("overdrive_mv chain_ns model_ns error_pct residue_mv dc_transfer_mv\n")
        for overdrive, (chain_value, model_value, error) in sorted(rows.items()):
            static = 1e3 * modellib.tanh_transfer(1e-3 * overdrive, gain, limit)
            if chain_value is None:
                handle.write(f"{overdrive:g} undecided {model_value:.4f} {error:.2f} - {static:.3f}\n")
                continue
            handle.write(f"{overdrive:g} {chain_value:.4f} {model_value:.4f} {error:.2f} "
                         f"{residues[overdrive]:.3f} {static:.3f}\n")

    figures = [
        ("trip32_mv", trips[32]), ("trip31_mv", trips[31]), ("trip0_mv", trips[0]), ("trip63_mv", trips[63]),
        ("step_mv", step_mv), ("carry_step_mv", trips[32] - trips[31]),
        ("preamp_gain", gain), ("preamp_limit_mv", 1e3 * limit), ("preamp_fit_error_pct", 100 * transfer_misfit),
        ("preamp_zout_ohm", resistance), ("preamp_cout_ff", 1e15 * capacitance), ("preamp_cm_v", common),
        ("latch_trip_mv", 1e3 * latch_trip),
        ("noise_mv", noise_mv), ("latch_input_noise_mv", latch_input_noise_mv),
        ("t0_ns", t0), ("tau_ns", tau), ("swing_mv", SWING_MV), ("t_meta_ns", t_meta),
        ("delay_fit_error_ns", delay_misfit),
        ("worst_overdrive_mv", worst), ("delay_error_pct", rows[worst][2]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.CalledProcessError,
            subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
