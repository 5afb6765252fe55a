import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trimlib

PORTS = ["vinp", "vinn", "vcm_p", "vcm_n", "clk", "ibias", "trim5", "trim4", "trim3", "trim2",
         "trim1", "trim0", "trim_en", "q", "qb", "vdd", "vss"]
TRIM_PINS = ["trim5", "trim4", "trim3", "trim2", "trim1", "trim0"]

PERIOD = 5e-9
CLOCK_EDGE = 50e-12
START_EDGE = 2
SEARCH_CYCLES = trimlib.BITS * trimlib.CYCLES_PER_BIT
SEARCH_STOP = (START_EDGE + SEARCH_CYCLES + 2.5) * PERIOD
TRIP_STOP = 2.2 * PERIOD
# each transient stops a little later than the one before, so that a plot left over from it shows
# in the step line. steps of 1 ps gave a stop at 11.03 ns whose last time step ngspice could not take
# with the extracted latch, in every sample. steps of 20 ps over at most 1 ns stay before the next
# sampling edge.
STOP_STEP = 20e-12
STOP_STEPS = 50
LOGIC_DELAY = 300e-12
NOISE_DELAY = 0.3e-9
SAME_DRAW = 10e-6

WIDE = 40e-3
WIDE_STEPS = 11
NARROW = 5e-3
NARROW_STEPS = 8
HELD = [("low_cold", 1.62, -40), ("low_hot", 1.62, 125), ("high_cold", 1.98, -40), ("high_hot", 1.98, 125)]

WRAPPER = """`timescale 1ns / 1ps

// XSPICE lists a vector most significant bit first
module trim_link (
    input  [3:0] din,
    output [7:0] dout
);
  trim_sar search (
      .clk(din[3]),
      .rst_n(din[2]),
      .start(din[1]),
      .q(din[0]),
      .code(dout[6:1]),
      .trim_en(dout[7]),
      .done(dout[0])
  );
endmodule
"""


def edge_time(index):
    return PERIOD / 2 + CLOCK_EDGE / 2 + index * PERIOD


def bench_netlist(header, cells, top, vdd, vvp=None):
    fixed_resistance = "1g" if vvp else "1k"
    lines = [
        f".include {header}",
        f".include {cells}",
        top,
        ".options sparse",
        f".param noise_sigma=0 r_logic=1k r_fixed={fixed_resistance} en=0",
        ".param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0",
        "",
        "xdut " + " ".join(PORTS) + " comparator",
        "",
        "* supplies and bias",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "iref vdd ibias 10u",
        "",
        "* clock and inputs",
        f"vclock clock_drive 0 pulse(0 {{vdd}} {PERIOD / 2:g} {CLOCK_EDGE:g} {CLOCK_EDGE:g} "
        f"{PERIOD / 2 - CLOCK_EDGE:g} {PERIOD:g})",
        "rclock clock_drive clk 100",
        "vinp_src vinp_drive 0 dc 0.5",
        "rinp vinp_drive vinp 250",
        "vinn_src vinn_drive 0 dc 0.5",
        "rinn vinn_drive vinn 250",
        "",
        "* reference noise",
        "* Each pin has its own generator, so the noise is not common mode and the votes can split.",
        "* The values step 0.3 ns after each clock edge. With d_cosim in the circuit, ngspice stalls",
        "* when these steps fall on the clock's own breakpoints.",
        f"vcmp_src vcmp_drive 0 dc 0.5 ac 1 trrandom(2 {PERIOD:g} {NOISE_DELAY:g} {{noise_sigma}} 0)",
        "rcmp vcmp_drive vcm_p 250",
        f"vcmn_src vcmn_drive 0 dc 0.5 trrandom(2 {PERIOD:g} {NOISE_DELAY:g} {{noise_sigma}} 0)",
        "rcmn vcmn_drive vcm_n 250",
        "",
        "* output loads",
        "cq q 0 20f",
        "cqb qb 0 20f",
        "",
        "* fixed trim levels",
        "rfixed_en en_fixed trim_en {r_fixed}",
        "vfixed_en en_fixed 0 dc {en*vdd}",
    ]
    for pin in TRIM_PINS:
        bit = pin[-1]
        lines += [f"rfixed{bit} {pin}_fixed {pin} {{r_fixed}}", f"vfixed{bit} {pin}_fixed 0 dc {{bit{bit}*vdd}}"]
    if vvp:
        half = vdd / 2
        start_on = edge_time(START_EDGE) - 0.7 * PERIOD
        start_off = edge_time(START_EDGE) + 0.3 * PERIOD
        lines += [
            "",
            "* trim search logic",
            f"vreset reset_drive 0 pwl(0 0 {0.8 * PERIOD:g} 0 {0.8 * PERIOD + 100e-12:g} {{vdd}})",
            f"vstart start_drive 0 pwl(0 0 {start_on:g} 0 {start_on + 100e-12:g} {{vdd}} "
            f"{start_off:g} {{vdd}} {start_off + 100e-12:g} 0)",
            "alink_in [clk reset_drive start_drive q] [dclk drst dstart dq] link_in",
            "alogic [dclk drst dstart dq] [den d5 d4 d3 d2 d1 d0 ddone] logic",
            "alink_out [den d5 d4 d3 d2 d1 d0 ddone] [en_logic trim5_logic trim4_logic trim3_logic "
            "trim2_logic trim1_logic trim0_logic done_mon] link_out",
            f".model link_in adc_bridge in_low={half:g} in_high={half:g} rise_delay=20p fall_delay=20p",
            f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={LOGIC_DELAY:g}',
            f".model link_out dac_bridge out_low=0 out_high={vdd:g} t_rise=100p t_fall=100p",
            "rlogic_en en_logic trim_en {r_logic}",
        ]
        lines += [f"rlogic{pin[-1]} {pin}_logic {pin} {{r_logic}}" for pin in TRIM_PINS]
    return "\n".join(lines) + "\n"


def draw_check(outp, outn):
    return f"""op
let draw_check = v({outp}) - v({outn})
echo
print draw_check
"""


def bisection(name, low, high, steps, vdd):
    apply = ["let vp = 0.5 + mid / 2", "let vn = 0.5 - mid / 2", "alter vinp_src dc = $&vp", "alter vinn_src dc = $&vn"]
    return trimlib.bisection(name, low, high, steps, vdd, apply, TRIP_STOP, "20p", STOP_STEP, STOP_STEPS)


def narrow_bisection(name, vdd):
    return (bisection(name, -NARROW, NARROW, NARROW_STEPS, vdd)
            + f"if (hi gt {0.999 * NARROW:g}) or (lo lt {-0.999 * NARROW:g})\n"
            + bisection(name, -WIDE, WIDE, WIDE_STEPS, vdd)
            + "end\n")


def noise_control(outp, outn):
    return f""".control
set num_threads=1
{draw_check(outp, outn)}
alterparam en = 1
reset
noise v({outp},{outn}) vcmp_src dec 20 1meg 100g
setplot noise1
let gain_lf = onoise_spectrum[0] / inoise_spectrum[0]
print gain_lf
setplot noise2
print onoise_total
.endc
"""


def search_control(sigma, vdd, outp, outn):
    vectors = "draw_check " + " ".join(f"b{pin[-1]}" for pin in TRIM_PINS)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"let {vector} = 0" for vector in vectors.split()]
    lines += [f"alterparam noise_sigma = {sigma:g}", "reset", f"tran 20p {SEARCH_STOP:g}",
              "wrdata search.txt v(q) v(done_mon) v(trim_en) " + " ".join(f"v({pin})" for pin in TRIM_PINS)]
    lines += [f"let b{pin[-1]} = v({pin})[length(time) - 1] gt {vdd / 2:g}" for pin in TRIM_PINS]
    lines += ["echo", "echo \"code_bits " + " ".join(f"$&b{pin[-1]}" for pin in TRIM_PINS) + "\""]
    lines += ["", "alterparam noise_sigma = 0", "alterparam r_logic = 1g", "alterparam r_fixed = 1k", "reset",
              draw_check(outp, outn), ".endc"]
    return "\n".join(lines) + "\n"


def trip_control(code, outp, outn, vdd):
    # declared before any analysis, so that they live in the constant plot
    vectors = "draw_check lo hi k mid vp vn run stop level reached"
    lines = [".control", "set num_threads=1"]
    lines += [f"let {vector} = 0" for vector in vectors.split()]
    lines += [draw_check(outp, outn), "* untrimmed", bisection("before", -WIDE, WIDE, WIDE_STEPS, vdd)]
    lines += ["* trimmed"]
    lines += [f"alterparam bit{5 - index} = {(code >> (5 - index)) & 1}" for index in range(trimlib.BITS)]
    lines += ["reset", narrow_bisection("after", vdd)]
    for name, held_vdd, temp in HELD:
        lines += [f"* held at {held_vdd:g} V and {temp:g} C", f"alterparam vdd = {held_vdd:g}", "reset",
                  f"option temp = {temp:g}", narrow_bisection(f"held_{name}", held_vdd)]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def search_result(path, vdd):
    columns = trimlib.node_columns(path)
    times = columns["time"]
    half = vdd / 2

    def level(node, time):
        return trimlib.sample(times, columns[node], time) > half

    def code_at(time):
        return trimlib.code_of(level(pin, time) for pin in TRIM_PINS)

    before_start = edge_time(START_EDGE) - 0.1e-9
    if code_at(before_start) != 32 or level("trim_en", before_start) or level("done_mon", before_start):
        raise RuntimeError("the logic did not come out of reset with code 32, trim_en and done low")
    if not level("trim_en", edge_time(START_EDGE + SEARCH_CYCLES // 2)):
        raise RuntimeError("trim_en was not high during the search")

    done_edge = edge_time(START_EDGE + SEARCH_CYCLES)
    done_time = trimlib.first_rise(times, columns["done_mon"], half)
    if not done_edge < done_time < done_edge + PERIOD / 2:
        raise RuntimeError(f"done rose at {done_time * 1e9:.2f} ns, expected just after {done_edge * 1e9:.2f} ns")
    after_done = done_time + 1e-9
    if level("trim_en", after_done):
        raise RuntimeError("trim_en stayed high after done")
    code = code_at(after_done)

    edges = int((times[-1] - edge_time(0)) / PERIOD) + 1
    decisions = [level("q", edge_time(index)) for index in range(edges)]
    counts = trimlib.bit_votes(decisions, START_EDGE)
    if trimlib.code_from_votes(counts) != code:
        raise RuntimeError(f"code {code} at done, but the votes {counts} give {trimlib.code_from_votes(counts)}")
    return code, counts


def trip(steps, name, vdd, counts):
    points = steps.get(name, [])
    if len(points) not in counts:
        raise RuntimeError(f"{len(points)} bisection steps for {name}, expected {' or '.join(map(str, counts))}")
    return trimlib.trip_point(points, vdd)


def main():
    root = Path.cwd()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    os.chdir(work)

    top = trimlib.top_cell((root / "cells" / "comparator.spice").read_text())
    if trimlib.subckt_ports(top, "comparator") != PORTS:
        raise RuntimeError("the comparator ports differ from the bench's")
    latch_inputs = trimlib.instance_nodes(top, "comparator", "latch")[:2]
    outp, outn = (trimlib.probe(node, "xdut", PORTS) for node in latch_inputs)

    Path("trim_link.sv").write_text(WRAPPER)
    subprocess.run(["iverilog", "-g2012", "-s", "trim_link", "-o", "trim_link.vvp", "trim_link.sv",
                    str(root / "rtl" / "trim_sar.sv")], check=True)

    fixed = bench_netlist(header, cells, top, vdd)
    linked = bench_netlist(header, cells, top, vdd, work / "trim_link.vvp")

    # reference noise
    output = trimlib.run_ngspice("noise", "* trim reference noise\n" + fixed + noise_control(outp, outn) + ".end\n", 5)
    figures = trimlib.parse_figures(output)
    gain, onoise, draw = trimlib.require(figures, ["gain_lf", "onoise_total", "draw_check"])
    draws = [draw]
    noise = trimlib.input_noise(onoise, gain)
    if not 1e-5 < noise < 3e-3:
        raise RuntimeError(f"reference noise of {noise * 1e3:.3g} mV is outside 0.01 to 3 mV")
    sigma = noise / math.sqrt(2)

    # search
    saves = f".save v(q) v({outp}) v({outn})"
    monitors = " v(done_mon) v(trim_en) " + " ".join(f"v({pin})" for pin in TRIM_PINS)
    output = trimlib.run_ngspice("search", "* trim search\n" + linked + saves + monitors + "\n"
                         + search_control(sigma, vdd, outp, outn) + ".end\n", 10)
    draws += trimlib.require(trimlib.parse_figures(output), ["draw_check"])
    code, counts = search_result("search.txt", vdd)
    if trimlib.parse_code_bits(output) != code:
        raise RuntimeError("ngspice read another code at the end of the search")

    # trip points
    output = trimlib.run_ngspice("trip", "* trim trip points\n" + fixed + saves + "\n"
                         + trip_control(code, outp, outn, vdd) + ".end\n", 14)
    draws += trimlib.require(trimlib.parse_figures(output), ["draw_check"])

    # Icarus runs only once in an ngspice process, and a string of later analyses that load it
    # again ends in an error or a stall. The trip points therefore run in a process of their own,
    # and the three processes must show the same mismatch draw.
    if max(draws) - min(draws) > SAME_DRAW:
        raise RuntimeError(f"the runs drew different mismatch: preamplifier outputs {draws}")

    steps = trimlib.parse_steps(output)
    narrow = (NARROW_STEPS, NARROW_STEPS + WIDE_STEPS)
    before = trip(steps, "before", vdd, (WIDE_STEPS,))
    after = trip(steps, "after", vdd, narrow)
    held = [trip(steps, f"held_{name}", held_vdd, narrow) for name, held_vdd, _ in HELD]

    print(f"injected_noise_mv = {noise * 1e3:.4f}")
    print(f"offset_before_mv = {before * 1e3:.4f}")
    print(f"offset_after_mv = {abs(after) * 1e3:.4f}")
    print(f"offset_held_mv = {trimlib.worst_magnitude(held) * 1e3:.4f}")
    print(f"code = {code}")
    print(f"split_votes = {trimlib.split_votes(counts)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
