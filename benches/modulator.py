"""Whole modulator on transistors: rst, then a DC input, against the ideal loop over the same cycles."""

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import clock, ngspice  # noqa: E402
from benches.bitstream import Integral, WaveformError, read_wrdata, sample_bits  # noqa: E402
from model import blocks, ideal_loop  # noqa: E402
from model import modulator as loop_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 256e3
RESET_CYCLES = 10
CLOCK_START = 3
# the run ends 1 ns into the clock edge after its last cycle, before clkgen or the comparator respond
TAIL = 1e-9
STEP = 50e-9
TRTOL = 1
NEWTON_LIMIT = 10
# the comparator fires and clkgen's new phase arrives after the rising edge, where every stop with
# breakpoints 0.5 ns apart happened (doc/design_failures.rst, attempts 8 and 9)
RISE_SPACING = 0.25e-9
FALL_SPACING = 0.5e-9
RAMP_SPACING = 5e-9
CLOCK_WINDOW = 25e-9
CYCLE = 8e-9
LATCH_CYCLE = 3e-9
INPUT = 0.3
FULL_SCALE = 0.5
CM_CYCLE = 50
# rst forces the SR latch to 0, so this is the first decision after the release
FIRST_BIT = 0

DECK = """* whole modulator, {cycles} cycles after reset
.include "{header}"
.include "{netlist}"
.include "{root}/spice/modulator.spice"
.include "{root}/benches/pacer.spice"

* a tight truncation-error bound keeps Newton converging where the integrators slew early in phase 2;
* breakpoints for 25 ns after each clock edge, where clkgen (7 to 17 ns), the switches, the comparator
* and its latch switch ({rise_spacing} apart after a rising edge, {fall_spacing} after a falling one),
* and 5 ns apart through the supply ramp, restart the step at a tenth of the gap, which the pacers on
* sines alone did not do safely over 400 cycles; the latch pacer adds steps near 0.08 ns while the
* comparator regenerates
.option trtol={trtol} itl4={newton_limit} {options}

* supply, references and input ramp together, since a pin above the supply forward-biases the switch wells
vvdd vdd_source 0 pwl(0 0 10u {vdd})
rvdd vdd_source vdd 1
cvdd vdd 0 100p
vrefp refp_source 0 pwl(0 0 10u 0.8)
rrefp refp_source refp 100
vrefn refn_source 0 pwl(0 0 10u 0.3)
rrefn refn_source refn 100

* differential input on the pins, fraction {pins} of full scale
vinp inp_source 0 pwl(0 0 10u {inp})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 0 10u {inn})
rinn inn_source inn 1k

* clock and control; the clock starts once the supply is up
vclk clk_source 0 {clock}
rclk clk_source clk 100
cclk clk 0 10f
vrst rst_source 0 pwl(0 0 10u {vdd} {release} {vdd} {release_end} 0)
rrst rst_source rst 1k
rtrim4 trim4 vdd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
rshort short {short} 1k
cbs bs 0 10f

* short steps through the ramp, after every clock edge and after the release of rst
{clock_pacer}
{corner_pacers}
xpace_release pacer_edge at={release} window=25n cycle={release_cycle}
xpace_latch xdut.xcore.xcmp.clke xdut.xcore.xcmp.op xdut.xcore.xcmp.on pacer_latch cycle={latch_cycle} awake=10u

xdut vdd 0 inp inn refp refn clk rst trim4 trim3 trim2 trim1 trim0 short bs modulator

.tran {step} {stop}
.control
set wr_singlescale
set wr_vecnames
save v(bs) v(vdd) i(vvdd) v(refp) i(vrefp) v(refn) i(vrefn) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n)
run
wrdata waves.txt v(bs) v(vdd) i(vvdd) v(refp) i(vrefp) v(refn) i(vrefn) v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n)
rusage traniter
.endc
.end
"""


def clock_pacer(steps):
    """The sine pacer after every clock edge, if asked for."""
    if not steps.cycle:
        return "* no sine pacer after the clock edges"
    return f"xpace_clock pacer_clock delay={CLOCK_START * PERIOD:.9e} window={steps.window:g} cycle={steps.cycle:g}"


def corner_pacers(steps, shift=0.0):
    """Breakpoints after every clock edge and through the supply ramp, written for this run.

    shift moves the breakpoints of the clock edges later by that fraction of their spacing, so that a rerun
    takes other steps.
    """
    lines = []
    if steps.rise_spacing:
        lines.append(clock.corner_pacer("pace_rise", CLOCK_START * PERIOD - 2e-9 + shift * steps.rise_spacing,
                                        steps.window, steps.rise_spacing, PERIOD))
    if steps.fall_spacing:
        lines.append(clock.corner_pacer("pace_fall", (CLOCK_START + 0.5) * PERIOD - 2e-9 + shift * steps.fall_spacing,
                                        steps.window, steps.fall_spacing, PERIOD))
    if steps.ramp_spacing:
        lines.append(clock.corner_pacer("pace_ramp", 1e-9, 10e-6, steps.ramp_spacing))
    return "\n".join(lines) or "* no breakpoint pacers"


def write_deck(folder, header, netlist, vdd, cycles, pins, short, steps, shift=0.0, name="modulator"):
    # rst falls in phase 1, after the comparator edge that it held, so the first decision is the latch's forced 0
    # and the comparator never fires on the exactly balanced second integrator that rst leaves behind
    release = RESET_CYCLES * PERIOD + PERIOD / 4
    text = DECK.format(cycles=cycles, header=header, netlist=netlist, root=ROOT, vdd=vdd, pins=pins,
                       inp=0.55 + pins * FULL_SCALE / 2, inn=0.55 - pins * FULL_SCALE / 2,
                       short="vdd" if short else "0",
                       clock=clock.pulse(CLOCK_START * PERIOD, f"{vdd:g}"),
                       release=f"{release:.9e}", release_end=f"{release + 5e-9:.9e}",
                       step=f"{steps.step:g}", trtol=f"{steps.trtol:g}", newton_limit=steps.newton_limit,
                       clock_pacer=clock_pacer(steps), release_cycle=f"{CYCLE:g}",
                       corner_pacers=corner_pacers(steps, shift),
                       latch_cycle=f"{steps.latch_cycle:g}", rise_spacing=f"{steps.rise_spacing * 1e9:g} ns",
                       fall_spacing=f"{steps.fall_spacing * 1e9:g} ns",
                       options=" ".join(steps.option),
                       stop=f"{(RESET_CYCLES + cycles) * PERIOD + TAIL:.9e}")
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def figures(waves, vdd, cycles, loop_input):
    columns = ["v(bs)", "v(vdd)", "i(vvdd)", "v(refp)", "i(vrefp)", "v(refn)", "i(vrefn)",
               "v(xdut.vg1p)", "v(xdut.vg1n)", "v(xdut.vg2p)", "v(xdut.vg2n)"]
    times, values = read_wrdata(waves, columns)
    wave = dict(zip(columns, values))
    start = RESET_CYCLES * PERIOD
    stop = start + cycles * PERIOD

    # bits are read in phase 2, long after the comparator fired at the start of phase 1
    bits = sample_bits(times, wave["v(bs)"], start + 0.75 * PERIOD, PERIOD, cycles, vdd)
    (Path(waves).parent / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    if bits[0] != FIRST_BIT:
        raise WaveformError(f"the first bit after reset is {bits[0]}, but rst forces the latch to {FIRST_BIT}")
    density = sum(bits) / cycles
    ideal = ideal_loop.density(loop_input, cycles, FIRST_BIT)

    # power delivered at the supply and reference pins
    power = [-sum(wave[f"v({pin})"][k] * wave[f"i(v{pin})"][k] for pin in ("vdd", "refp", "refn"))
             for k in range(len(times))]
    # short timing runs read the common modes in their last cycle
    level_cycle = min(CM_CYCLE, cycles - 1)
    window = (start + level_cycle * PERIOD, start + (level_cycle + 1) * PERIOD)
    vg1 = [(p + n) / 2 for p, n in zip(wave["v(xdut.vg1p)"], wave["v(xdut.vg1n)"])]
    vg2 = [(p + n) / 2 for p, n in zip(wave["v(xdut.vg2p)"], wave["v(xdut.vg2n)"])]
    return {
        "density": density,
        "ideal_density": ideal,
        "density_error": abs(density - ideal),
        "power_uw": Integral(times, power).mean(start, stop) * 1e6,
        "vg1_cm_v": Integral(times, vg1).mean(*window),
        "vg2_cm_v": Integral(times, vg2).mean(*window),
    }


def model_figures(folder, header, netlist, vdd, celsius, cycles, loop_input, density):
    """The model over the same cycles from reset, with its parameters from block simulations at this corner."""
    corner = blocks.simulate(folder / "blocks", header, netlist, vdd, celsius)
    bits = (folder / "bits.txt").read_text().strip()
    if len(bits) != cycles or set(bits) - {"0", "1"}:
        raise blocks.BlockError("bits.txt does not hold one bit for each cycle")
    loop = loop_model.Modulator(corner, first_bit=FIRST_BIT)
    model_density = loop.density(loop_input, cycles)
    return {"model_density": model_density, "model_difference": abs(model_density - density)}


def numerical_stop(log):
    """Whether ngspice gave up for a step too small, the only failure that a rerun with other steps can mend."""
    return log.exists() and "imestep too small" in log.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=400)
    parser.add_argument("--pins", type=float, default=INPUT, help="differential input on the pins, fraction of full scale")
    parser.add_argument("--short", action="store_true", help="hold short high, so the loop sees zero input")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step outside the paced windows, s")
    parser.add_argument("--window", type=float, default=CLOCK_WINDOW, help="paced time after each clock edge, s")
    parser.add_argument("--cycle", type=float, default=0, help="period of a sine pacer after each clock edge, s; 0 for none")
    parser.add_argument("--latch-cycle", type=float, default=LATCH_CYCLE, help="period of the latch pacer's sine, s")
    parser.add_argument("--rise-spacing", type=float, default=RISE_SPACING, help="breakpoints after each rising edge, s")
    parser.add_argument("--fall-spacing", type=float, default=FALL_SPACING, help="breakpoints after each falling edge, s")
    parser.add_argument("--ramp-spacing", type=float, default=RAMP_SPACING, help="breakpoints through the supply ramp, s")
    parser.add_argument("--trtol", type=float, default=TRTOL, help="truncation-error factor")
    parser.add_argument("--newton-limit", type=int, default=NEWTON_LIMIT, help="Newton iterations before a step is cut")
    parser.add_argument("--option", action="append", default=[], help="another simulator option, name=value")
    parser.add_argument("--no-model", action="store_true", help="skip the model and its block simulations")
    arguments = parser.parse_args()
    loop_input = 0.0 if arguments.short else arguments.pins
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    # Newton can diverge 7.5 to 10 ns after a rising clock edge, where the comparator has fired and clkgen's new
    # phase arrives, and a diverged step depends on the steps before it rather than on the circuit's state
    # (doc/design_failures.rst, attempts 8 and 9); a run that stops is run once more from the start with every
    # edge breakpoint half a spacing later, and the figures say that it was
    for reruns, (shift, name) in enumerate(((0.0, "modulator"), (0.5, "modulator_rerun"))):
        deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, arguments.cycles,
                          arguments.pins, arguments.short, arguments, shift, name)
        try:
            iterations = ngspice.run(deck, folder / f"{name}.log")
            break
        except ngspice.SimulationError as error:
            if reruns or not numerical_stop(folder / f"{name}.log"):
                print(error, file=sys.stderr)
                return 1
            print(f"modulator: {error}; run again with the edge breakpoints shifted by half their spacing",
                  file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    try:
        values = figures(folder / "waves.txt", vdd, arguments.cycles, loop_input)
    except WaveformError as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    values["cpu_s"] = cpu.ru_utime + cpu.ru_stime
    values["iterations_per_cycle"] = iterations / (RESET_CYCLES + arguments.cycles)
    values["reruns"] = reruns

    # the model runs after the transistors, so its block simulations never delay a stop of the main run
    if not arguments.no_model:
        try:
            values.update(model_figures(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd,
                                        float(os.environ["SIGNOFF_TEMP"]), arguments.cycles, loop_input,
                                        values["density"]))
        except blocks.BlockError as error:
            print(f"modulator: model: {error}", file=sys.stderr)
            return 1
        total = resource.getrusage(resource.RUSAGE_CHILDREN)
        values["model_cpu_s"] = total.ru_utime + total.ru_stime - values["cpu_s"]
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
