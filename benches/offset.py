"""First integrator offset and trim steps on transistors, then the power-up search on the loop model."""

import os
import resource
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import clock, ngspice  # noqa: E402
from benches.bitstream import WaveformError, level_at, read_wrdata  # noqa: E402
from model import trim_search  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 256e3
FULL_SCALE = 0.5
COMMON_MODE = 0.55
# Cs1 / Cint1 times half the reference
DAC_STEP = 0.2 * 0.5
START_CODE = trim_search.START_CODE

# the clock starts once the bias has settled, and rst falls in phase 1 of its first cycle
CLOCK_START = 4

# clocked cycles after reset: name, trim code, differential pins (fraction of full scale), decision
# the first cycle after the release of rst and the first after a code change still settle from that
# step and are left out; a calibration cycle at 11111 scales the held readings below to the loop
# the decision alternates from the release cycle on, because a repeated decision moves int1 about
# 12 uV less than one after the opposite decision, which would read as 0.06 mV of offset
CYCLES = (
    ("change", START_CODE, 0.0, 1),
    ("start", START_CODE, 0.0, 0),
    ("start", START_CODE, 0.0, 1),
    ("fullscale_plus", START_CODE, 1.0, 0),
    ("fullscale_minus", START_CODE, -1.0, 1),
    ("change", trim_search.TOP_CODE, 0.0, 0),
    ("calibration", trim_search.TOP_CODE, 0.0, 1),
)

# the held scale is Cs1 with its right plate's parasitics over Cs1 alone, and the trim step in weak
# inversion is 1.5 mV at 0 C and proportional to absolute temperature; a sample outside these bounds
# was measured wrongly
HELD_SCALE = (0.95, 1.10)
STEP_AT_0C = 1.5e-3
STEP_BOUNDS = (0.6, 1.5)

# after the last clocked cycle the clock stays low, and phase 2 is held while the code steps
# every code in Gray order, one bit at a time, from 10000 down to 00000
HELD_CODES = tuple(k ^ (k >> 1) for k in range(trim_search.TOP_CODE, -1, -1))
HELD_STEP = 1.0e-6
HELD_READ = 0.3e-6

# control edges start 12.5 ns after a rising clock edge, once phase 2 has ended
CONTROL_DELAY = 12.5e-9
EDGE = 5e-9

# the step cap and a pacer through the supply ramp hold the step near 12 ns while the logic and the
# bias wake up; a cap of 50 ns alone stopped the ramp with "timestep too small" at slow_cold, and so
# did 1 of 20 samples there with steps near 25 ns once the input pair was 120 um wide
TRAN_STEP = "50n"
RAMP_END = 12e-6
RAMP_CYCLE = 0.5e-6

# the first two phases 2 after rst and the two at code 11111 carry the largest steps of the run, and
# 1 of 20 samples at typ stopped 9 ns into the first with "timestep too small" when it ran at 11111,
# so the pacers of these falling edges hold half the step
FINE_EDGES = (1, 3, 13, 15)

# int1 is read late in phase 2, after it has settled and before the rising edge
SAMPLE_AT = PERIOD - 40e-9

OUTPUTS = ["v(s1p)", "v(s1n)"]
GROUNDS = ["v(vg1p)", "v(vg1n)"]

DECK = """* first integrator offset and trim steps
.include "{header}"
.include "{netlist}"
.include "{root}/spice/int1.spice"
.include "{root}/spice/int2.spice"
.include "{root}/benches/pacer.spice"

* supply and references ramp together
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 1
cvdd vdd 0 100p
vrefp refp_source 0 pwl(0 0 10u 0.8)
rrefp refp_source refp 100
vrefn refn_source 0 pwl(0 0 10u 0.3)
rrefn refn_source refn 100

* pins at the common mode, then at plus and minus full scale
vinp inp_source 0 {inp}
rinp inp_source inp 1k
vinn inn_source 0 {inn}
rinn inn_source inn 1k

vclk clk_source 0 {clock}
rclk clk_source clk 100
cclk clk 0 10f

* control, with short high from power-up
vrst rst_source 0 {rst}
rrst rst_source rst 1k
vshort short_source 0 pwl(0 0 10u {vdd})
rshort short_source short 1k
vq q_source 0 {q}
rq q_source q 1k
{trim}

* short steps after every clock edge and through the supply ramp
{pacers}

xbias vdd 0 ib_ota1 ib_ota2 ib_trim bias
xclk vdd 0 clk rst short q p1 p1b p1e p2 p2b p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb rsti rstb rstc clkgen
xint1 vdd 0 inp inn refp refn s1p s1n ib_ota1 foldp foldn
+ p1 p1b p1e p2 p2b p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb rsti rstb vg1p vg1n int1
* a higher code pulls the positive output down, against a positive offset
xtrim vdd 0 ib_trim trim4 trim3 trim2 trim1 trim0 foldn foldp trimdac
xint2 vdd 0 s1p s1n refp refn s2p s2n ib_ota2
+ p1 p1b p1e p2 p2b p2e dp dpb dn dnb rsti rstb vg2p vg2n int2

* a tight truncation-error bound, as in the modulator bench: with the default, 2 of 20 samples at typ
* stopped with "timestep too small" 140 ns into the first phase 2
.option trtol=1

.tran {step} {stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {columns}
run
wrdata offset_waves.txt {columns}
rusage traniter
.endc
.end
"""


def cycle_start(cycle):
    """Rising clock edge of a clocked cycle; cycle -1 is the first, in which rst falls."""
    return (CLOCK_START + 1 + cycle) * PERIOD


def sample_times():
    return [cycle_start(cycle) + SAMPLE_AT for cycle in range(-1, len(CYCLES))]


def held_windows():
    """Reading window of each held code, in order."""
    first = sample_times()[-1]
    return [(first + (k + 1) * HELD_STEP - HELD_READ, first + (k + 1) * HELD_STEP) for k in range(len(HELD_CODES))]


def schedule():
    """Every change of the controls as (time, code, pins, decision), the level before the first one included."""
    _, code, pins, decision = CYCLES[0]
    changes = [(0.0, code, pins, 1 - decision)]
    for cycle, (_, code, pins, decision) in enumerate(CYCLES):
        if (code, pins, decision) != changes[-1][1:]:
            changes.append((cycle_start(cycle) + CONTROL_DELAY, code, pins, decision))
    last_decision = CYCLES[-1][3]
    start = sample_times()[-1]
    for k, code in enumerate(HELD_CODES):
        if code != changes[-1][1]:
            changes.append((start + k * HELD_STEP + CONTROL_DELAY, code, 0.0, last_decision))
    return changes


def control(levels, times):
    """PWL body for one control: it follows the supply ramp to levels[0], then steps with 5 ns edges."""
    points = [(0.0, 0.0), (10e-6, levels[0])]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            points += [(time, before), (time + EDGE, after)]
    return "pwl(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in points) + ")"


def write_deck(folder, header, netlist, vdd):
    changes = schedule()
    times = [time for time, _, _, _ in changes]

    # the pins follow the supply ramp, since a pin above the supply forward-biases the switch wells
    inp = control([COMMON_MODE + pins * FULL_SCALE / 2 for _, _, pins, _ in changes], times)
    inn = control([COMMON_MODE - pins * FULL_SCALE / 2 for _, _, pins, _ in changes], times)
    q = control([vdd * decision for _, _, _, decision in changes], times)
    trim = []
    for bit in range(trim_search.BITS - 1, -1, -1):
        levels = [vdd * (code >> bit & 1) for _, code, _, _ in changes]
        trim.append(f"vtrim{bit} trim{bit}_source 0 {control(levels, times)}")
        trim.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")

    release = cycle_start(-1) + CONTROL_DELAY
    rst = f"pwl(0 0 10u {vdd:.6g} {release:.9e} {vdd:.6g} {release + EDGE:.9e} 0)"

    # the clock stops low after the last clocked cycle, which holds phase 2
    pulses = 1 + len(CYCLES)
    body = clock.pulse(CLOCK_START * PERIOD, f"{vdd:.6g}", count=pulses)

    # one pacer for each clock edge, since the repeating clock pacer would go on through the held phase;
    # the control edges switch a few gates each and run without one
    pacers = [f"xpace_ramp pacer_edge at=1n window={RAMP_END:.6g} cycle={RAMP_CYCLE:.6g}"]
    for number in range(2 * pulses):
        cycle = clock.CYCLE / 2 if number in FINE_EDGES else clock.CYCLE
        pacers.append(f"xpace_{number} pacer_edge at={(CLOCK_START + number / 2) * PERIOD:.9e} "
                      f"window={clock.WINDOW:.6g} cycle={cycle:.6g}")

    stop = held_windows()[-1][1] + 10e-9
    text = DECK.format(header=header, netlist=netlist, root=ROOT, vdd=f"{vdd:.6g}", inp=inp, inn=inn, clock=body,
                       rst=rst, q=q, trim="\n".join(trim), pacers="\n".join(pacers),
                       step=TRAN_STEP, stop=f"{stop:.9e}", columns=" ".join(OUTPUTS + GROUNDS))
    path = folder / "offset.sp"
    path.write_text(text)
    return path


def differential(times, positive, negative, when):
    return level_at(times, positive, when) - level_at(times, negative, when)


def read(path):
    """int1's differential output at each sample, and the virtual grounds' difference for each held code."""
    times, (outp, outn, vgp, vgn) = read_wrdata(path, OUTPUTS + GROUNDS)
    outputs = [differential(times, outp, outn, when) for when in sample_times()]
    grounds = []
    for start, stop in held_windows():
        points = [start + k * (stop - start) / 4 for k in range(5)]
        grounds.append(sum(differential(times, vgp, vgn, when) for when in points) / len(points))
    return outputs, grounds


def clocked_offsets(outputs, cycles):
    """Input-referred offset of each clocked setting in volts, and the DAC step of one cycle.

    Each used cycle moves int1 by e - h for decision 1 and by e + h for decision 0, where e is the
    setting's offset error and h the DAC step, so the offset is FULL_SCALE * e / h, referred exactly
    as the loop's own input.
    """
    names = sorted({name for name, *_ in cycles if name != "change"})
    rows, moves = [], []
    for (name, _, _, decision), before, after in zip(cycles, outputs, outputs[1:]):
        if name == "change":
            continue
        rows.append([float(name == other) for other in names] + [1.0 if decision == 0 else -1.0])
        moves.append(after - before)
    if len(rows) < len(names) + 1:
        raise WaveformError("too few cycles to separate the offsets from the DAC step")
    solution, *_ = numpy.linalg.lstsq(numpy.array(rows), numpy.array(moves), rcond=None)
    step = solution[-1]

    # decision 1 must move int1's positive output down by about Cs1/Cint1 of half the reference
    if not 0.8 * DAC_STEP < step < 1.2 * DAC_STEP:
        raise WaveformError(f"int1 moves by {step:.4g} V for each decision, not the {DAC_STEP:g} V that the "
                            "capacitors give; a reversed sign means swapped outputs or decisions")
    return {name: FULL_SCALE * value / step for name, value in zip(names, solution)}, step


def offsets_by_code(clocked, grounds, codes):
    """Offset at each held code: the held virtual-ground readings, scaled by the clocked offsets at 11111
    and the start code. The scale is Cs1 and the parasitics of its right plate over Cs1 alone."""
    held = dict(zip(codes, grounds))
    span = held[trim_search.TOP_CODE] - held[START_CODE]
    if abs(span) < 1e-4:
        raise WaveformError(f"the trim moves the virtual ground by only {span * 1e3:.3g} mV")
    scale = (clocked["calibration"] - clocked["start"]) / span
    return {code: clocked["start"] + scale * (ground - held[START_CODE]) for code, ground in held.items()}, scale


def check_calibration(scale, bit_steps, temp):
    """Fail a sample whose held scale or bit steps lie far from what the capacitors and the DAC give."""
    low, high = HELD_SCALE
    if not low < scale < high:
        raise WaveformError(f"the held readings scale by {scale:.4g}, outside {low:g} to {high:g}; the clocked "
                            "calibration or the held phase was not settled")
    plan = STEP_AT_0C * (temp + 273.15) / 273.15
    for bit, step in enumerate(bit_steps):
        if not STEP_BOUNDS[0] * plan < step < STEP_BOUNDS[1] * plan:
            raise WaveformError(f"bit {bit} steps the offset by {step * 1e3:.4g} mV, outside "
                                f"{STEP_BOUNDS[0] * plan * 1e3:.3g} to {STEP_BOUNDS[1] * plan * 1e3:.3g} mV at {temp:g} C")


def figures(outputs, grounds, temp):
    clocked, step = clocked_offsets(outputs, CYCLES)
    offsets, scale = offsets_by_code(clocked, grounds, HELD_CODES)
    codes = range(trim_search.TOP_CODE + 1)
    if sorted(offsets) != list(codes):
        raise WaveformError("the held codes do not cover every trim code")

    # each bit's step, averaged over the codes that it can be added to
    bit_steps = []
    for bit in range(trim_search.BITS):
        pairs = [(offsets[code] - offsets[code | 1 << bit]) / (1 << bit) for code in codes if not code >> bit & 1]
        bit_steps.append(sum(pairs) / len(pairs))
    check_calibration(scale, bit_steps, temp)
    lsb = sum(bit_steps) / len(bit_steps)
    adjacent = [offsets[code] - offsets[code + 1] for code in codes[:-1]]

    code, _ = trim_search.search(lambda code: offsets[code] / FULL_SCALE)
    return {
        "before_trim_mv": clocked["start"] * 1e3,
        "before_trim_fullscale_plus_mv": clocked["fullscale_plus"] * 1e3,
        "before_trim_fullscale_minus_mv": clocked["fullscale_minus"] * 1e3,
        "fullscale_shift_mv": max(abs(clocked[name] - clocked["start"])
                                  for name in ("fullscale_plus", "fullscale_minus")) * 1e3,
        "step_mv": lsb * 1e3,
        "bit_step_min_mv": min(bit_steps) * 1e3,
        "bit_step_max_mv": max(bit_steps) * 1e3,
        "code_step_min_mv": min(adjacent) * 1e3,
        "code_step_max_mv": max(adjacent) * 1e3,
        "carry_lsb": (offsets[START_CODE - 1] - offsets[START_CODE]) / lsb,
        "range_mv": (offsets[0] - offsets[trim_search.TOP_CODE]) / 2 * 1e3,
        "code_00000_mv": offsets[0] * 1e3,
        "code_11111_mv": offsets[trim_search.TOP_CODE] * 1e3,
        "held_scale": scale,
        "dac_step_v": step,
        "after_trim_code": code,
        "after_trim_mv": offsets[code] * 1e3,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)

    try:
        iterations = ngspice.run(deck, folder / "offset.log")
    except ngspice.SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        values = figures(*read(folder / "offset_waves.txt"), float(os.environ["SIGNOFF_TEMP"]))
    except WaveformError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    values["cpu_s"] = cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime
    values["iterations"] = iterations
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
