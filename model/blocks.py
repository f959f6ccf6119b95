"""Block simulations behind the modulator model, and the fits that turn them into its parameters."""

import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from benches.bitstream import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
PERIOD = 1 / 256e3
COMMON_MODE_IN = 0.30
COMMON_MODE_OUT = 0.55


class BlockError(Exception):
    pass


@dataclass
class Integrator:
    """Parameters of one integrator at one corner, as the model takes them."""

    swing: list = field(default_factory=list)      # differential output, V
    gain: list = field(default_factory=list)       # DC gain at each swing point
    sampling: float = 0.0                          # capacitance switched onto the virtual ground, F a side
    integrating: float = 0.0                       # feedback capacitance, F a side
    parasitic: float = 0.0                         # wiring on the virtual ground that the loop sees, F a side
    white: float = 0.0                             # input-referred white level, V^2/Hz differential
    corner: float = 0.0                            # 1/f corner, Hz


@dataclass
class Settling:
    """Phase-2 settling of the first integrator, fitted to its transient."""

    tau: float = 0.0           # linear time constant, s
    slew: float = 0.0          # differential slew rate, V/s
    doublet: float = 0.0       # doublet amplitude, fraction of the step
    doublet_tau: float = 0.0   # doublet time constant, s
    window: float = 0.0        # phase-2 time, s
    step: float = 0.0          # the step that was fitted, V


@dataclass
class Corner:
    temperature: float = 300.15
    first: Integrator = field(default_factory=Integrator)
    second: Integrator = field(default_factory=Integrator)
    settling: Settling = field(default_factory=Settling)


# integrator capacitors, read from the hand-written netlists so that the blocks simulate exactly what they hold
CAPACITORS = {
    "int1": {"sampling": ["xcpa", "xcpb"], "integrating": ["xcip"]},
    "int2": {"sampling": ["xcapa", "xcapb", "xcbpa", "xcbpb"], "integrating": ["xcip"]},
}
WIRES = {"int1": {"ground": 50e-15, "output": 40e-15}, "int2": {"ground": 25e-15, "output": 20e-15}}


def capacitor_sizes(cell):
    """(w, l) in metres of each named cap_cmim of the integrator's netlist."""
    text = (ROOT / "spice" / f"{cell}.spice").read_text()
    sizes = {}
    for role, names in CAPACITORS[cell].items():
        sizes[role] = []
        for name in names:
            match = re.search(rf"(?mi)^{name}\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", text)
            if not match:
                raise BlockError(f"spice/{cell}.spice has no cap_cmim {name}")
            sizes[role].append((float(match[1]) * 1e-6, float(match[2]) * 1e-6))
    return sizes


HELD = """* {cell} held in phase 2: gain over the swing, noise and capacitors
.include "{header}"
.include "{netlist}"

* a 1 Tohm shunt on every node lets the operating point converge where the capacitor-only nodes leave
* gmin and source stepping without a solution (slow_cold); its noise is far below the ota's
.option rshunt=1e12

vvdd vdd 0 {vdd}
vrefp refp 0 0.8
vrefn refn 0 0.3
xbias vdd 0 ib_ota1 ib_ota2 ib_trim bias
{bias_loads}

* clock levels of phase 2 for the common-mode feedback inside the ota
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* the ota with its phase-2 capacitors; vtest sits in series with one gate for the input-referred noise
vtest gp gp_pin dc 0 ac 1
{ota}
{capacitors}
cwire_gp gp 0 {ground_wire}
cwire_gn gn 0 {ground_wire}
cwire_op outp 0 {output_wire}
cwire_on outn 0 {output_wire}

* dc servo: the gates follow the output target through inductors that are open at every analysed frequency
vtarget target 0 0
bdiff diff 0 v=max(min(1e5*(v(target)-v(outp,outn)),1000),-1000)
bgp gp_servo 0 v={cm_in}+v(diff)*{half_scale}
bgn gn_servo 0 v={cm_in}-v(diff)*{half_scale}
lgp gp_servo gp 1e15
lgn gn_servo gn 1e15
bcm {control} 0 v=max(min({control_start}+100*((v(outp)+v(outn))/2-{cm_out}),{vdd}),0)

* the corner's capacitor values
vmeasure_s sampling 0 dc 0 ac 1
xmeasure_s sampling 0 cap_cmim w={sampling_w} l={sampling_l}
vmeasure_i integrating 0 dc 0 ac 1
xmeasure_i integrating 0 cap_cmim w={integrating_w} l={integrating_l}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtarget {low} {high} {step}
let vod = v(outp,outn)
let vid = v(diff)*{scale}
wrdata {cell}_gain.txt vod vid

alter vtarget dc=0
op
let offset = v(diff)*{scale}
print offset
* every device's noise generators, so that flicker and gate leakage can be told apart
noise v(outp,outn) vtest dec 5 1k 1meg 1
setplot noise1
set filetype=ascii
write {cell}_noise_parts.raw all

ac lin 1 1k 1k
let loop = abs(v(outp,outn))
let sampling_f = abs(i(vmeasure_s))/(2*pi*1k)
let integrating_f = abs(i(vmeasure_i))/(2*pi*1k)
print loop sampling_f integrating_f
echo held run complete
.endc
.end
"""

OTA = {
    "int1": ("xota vdd 0 gp_pin gn outp outn ib_ota1 foldp foldn p1 p1b p2 p2b refp refn\n"
             "+ gnp gnp gnn gnn gpp gpp gpn gpn ctrl ctrl ota1\n"
             f".include {ROOT}/build/layout/ota1_wells.spice\n"
             "rtrim4 trim4 vdd 1k\nrtrim3 trim3 0 1k\nrtrim2 trim2 0 1k\nrtrim1 trim1 0 1k\nrtrim0 trim0 0 1k\n"
             "xtrim vdd 0 ib_trim trim4 trim3 trim2 trim1 trim0 foldn foldp trimdac"),
    "int2": "xota vdd 0 gp_pin gn outp outn ib_ota2 p1 p1b p2 p2b refp refn ota2",
}
BIAS_LOADS = {
    "int1": "xload2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1",
    "int2": ("xload1 ib_ota1 ib_ota1 vdd vdd sg13_lv_pmos w=12u l=3u ng=2\n"
             "xloadt ib_trim ib_trim vdd vdd sg13_lv_pmos w=9.5u l=10u ng=19"),
}
# the first OTA's common-mode control is a pin; the second's sits inside the cell, behind its probe source
CONTROL = {"int1": "ctrl", "int2": "xota.vctl"}
SWING = {"int1": (-0.35, 0.35, 0.05), "int2": (-0.3, 0.3, 0.05)}
# the differential servo output is scaled, so that the gate difference is resolved to nanovolts
GATE_SCALE = 1e-4


def held_deck(folder, cell, header, netlist, vdd):
    sizes = capacitor_sizes(cell)
    lines = []
    for role, pins in (("sampling", ("gp", "gn")), ("integrating", None)):
        for k, (width, length) in enumerate(sizes[role]):
            if role == "sampling":
                ends = [(pins[0], "0"), (pins[1], "0")]
            else:
                ends = [("gn", "outp"), ("gp", "outn")]
            for side, (top, bottom) in zip("pn", ends):
                lines.append(f"x{role}{k}{side} {top} {bottom} cap_cmim w={width:.6g} l={length:.6g}")
    low, high, step = SWING[cell]
    first_sampling = sizes["sampling"][0]
    first_integrating = sizes["integrating"][0]
    text = HELD.format(cell=cell, header=header, netlist=netlist, vdd=f"{vdd:.6g}", bias_loads=BIAS_LOADS[cell],
                       ota=OTA[cell], capacitors="\n".join(lines),
                       ground_wire=f"{WIRES[cell]['ground']:.6g}", output_wire=f"{WIRES[cell]['output']:.6g}",
                       cm_in=COMMON_MODE_IN, cm_out=COMMON_MODE_OUT, half_scale=f"{GATE_SCALE / 2:g}",
                       scale=f"{GATE_SCALE:g}", control=CONTROL[cell], control_start=0.6,
                       sampling_w=f"{first_sampling[0]:.6g}", sampling_l=f"{first_sampling[1]:.6g}",
                       integrating_w=f"{first_integrating[0]:.6g}", integrating_l=f"{first_integrating[1]:.6g}",
                       low=low, high=high, step=step)
    path = folder / f"{cell}_held.sp"
    path.write_text(text)
    return path


def run(deck, marker):
    """ngspice on one deck in its folder; the log must end the control block and show no error."""
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    problem = re.search(r"(?mi)^(error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*no such vector.*)$", text)
    if done.returncode or problem or marker not in text:
        reason = problem[0].strip() if problem else f"exit {done.returncode}, no '{marker}'"
        raise BlockError(f"{deck.name}: {reason} (see {log})")
    return text


def printed(text, name):
    """A value that the deck printed as 'name = value', the real part of a complex one."""
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", text)
    if not found:
        raise BlockError(f"the run printed no {name}")
    value = float(found[-1])
    if not math.isfinite(value):
        raise BlockError(f"{name} is {value}")
    return value


def read_waves(path, columns, scale="time"):
    """The scale and the named columns of a wrdata file as one array, with at least three rows."""
    if not Path(path).is_file():
        raise BlockError(f"no output {path}")
    try:
        points, values = read_wrdata(path, columns, scale)
    except WaveformError as error:
        raise BlockError(str(error)) from None
    if len(points) < 3:
        raise BlockError(f"{path}: fewer than three rows")
    return numpy.column_stack([points, *values])


def gain_curve(vod, vid):
    """Small-signal gain between neighbouring points of the sweep, at their mid output."""
    order = numpy.argsort(vod)
    vod, vid = vod[order], vid[order]
    slope = numpy.diff(vid) / numpy.diff(vod)
    if numpy.any(slope <= 0):
        raise BlockError("the gate difference moves against the output somewhere in the sweep")
    return list((vod[1:] + vod[:-1]) / 2), list(1 / slope)


def read_raw(path):
    """Names and points of an ASCII raw file of one real plot."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"no output {path}: {error}") from None
    heading = re.search(r"No\. Variables: (\d+)\nNo\. Points: (\d+)\nVariables:\n(.*?)Values:\n(.*)", text, re.S)
    if not heading:
        raise BlockError(f"{path}: not an ASCII raw file")
    count, points = int(heading[1]), int(heading[2])
    names = [line.split()[1] for line in heading[3].strip().splitlines()]
    words = heading[4].split()
    if len(names) != count or len(words) != points * (count + 1):
        raise BlockError(f"{path}: {len(words)} values for {points} points of {count} vectors")
    try:
        values = numpy.array([float(word.split(",")[0]) for word in words]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BlockError(f"{path}: a value is not a number") from None
    if not numpy.all(numpy.isfinite(values)):
        raise BlockError(f"{path}: a value is not finite")
    return names, values


def noise_parts(path, white_from=1e5):
    """White level and 1/f corner from the devices' own noise generators.

    The held .noise run leaves the virtual ground floating, so the gate tunnelling current of the input
    pair integrates on it as a 1/f^2 term that the switched circuit, which recharges that node from Cs
    every cycle, never shows. Flicker is therefore the sum of the flicker generators alone, and the white
    level is what remains above 100 kHz once flicker and gate tunnelling are taken out.
    """
    names, values = read_raw(path)
    column = {name: index for index, name in enumerate(names)}
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in column:
            raise BlockError(f"{path}: no vector {name}")
    frequency = values[:, column["frequency"]]
    total = values[:, column["inoise_spectrum"]] ** 2
    gain = values[:, column["onoise_spectrum"]] / values[:, column["inoise_spectrum"]]
    flicker_names = [index for name, index in column.items() if name.endswith("_flicker")]
    leakage_names = [index for name, index in column.items() if re.search(r"_ig[sd]$", name)]
    if not flicker_names or not leakage_names:
        raise BlockError(f"{path}: no device noise generators")
    flicker = (values[:, flicker_names] ** 2).sum(axis=1) / gain ** 2
    leakage = (values[:, leakage_names] ** 2).sum(axis=1) / gain ** 2
    high = frequency >= white_from
    if high.sum() < 2 or (~high).sum() < 2:
        raise BlockError(f"{path}: the sweep does not straddle {white_from:g} Hz")
    white = float(numpy.mean(total[high] - flicker[high] - leakage[high]))
    coefficient = float(numpy.mean(flicker * frequency))
    if white <= 0:
        raise BlockError(f"{path}: no white level")
    return white, coefficient / white


def held(folder, cell, header, netlist, vdd):
    """The integrator's parameters from its held run."""
    deck = held_deck(folder, cell, header, netlist, vdd)
    text = run(deck, "held run complete")
    result = Integrator()

    gain = read_waves(folder / f"{cell}_gain.txt", ["vod", "vid"], scale="v-sweep")
    result.swing, result.gain = gain_curve(gain[:, 1], gain[:, 2])

    sizes = capacitor_sizes(cell)
    per_area = printed(text, "sampling_f") / (sizes["sampling"][0][0] * sizes["sampling"][0][1])
    integrating_area = printed(text, "integrating_f") / (sizes["integrating"][0][0] * sizes["integrating"][0][1])
    result.sampling = sum(w * l for w, l in sizes["sampling"]) * per_area
    result.integrating = sum(w * l for w, l in sizes["integrating"]) * integrating_area

    # the loop gain at 1 kHz is 1/beta, from which the gate parasitics follow
    noise_gain = printed(text, "loop")
    result.parasitic = max(result.integrating * (noise_gain - 1) - result.sampling, 0.0)

    result.white, result.corner = noise_parts(folder / f"{cell}_noise_parts.raw")
    return result


SETTLE = """* first integrator phase-2 settling after a reversing step
.include "{header}"
.include "{netlist}"
.include "{root}/spice/int1.spice"
.include "{root}/benches/pacer.spice"

vvdd vdd 0 pwl(0 0 10u {vdd})
vrefp refp_source 0 pwl(0 0 10u 0.8)
rrefp refp_source refp 100
vrefn refn_source 0 pwl(0 0 10u 0.3)
rrefn refn_source refn 100
vinp inp_source 0 {inp}
rinp inp_source inp 1k
vinn inn_source 0 {inn}
rinn inn_source inn 1k

* ideal phases, short low
{phases}
{pacers}
xpace_ramp pacer_edge at=1n window=10u cycle=0.2u

rtrim4 trim4 vdd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

xbias vdd 0 ib_ota1 ib_ota2 ib_trim bias
xload2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1
xint1 vdd 0 inp inn refp refn s1p s1n ib_ota1 foldp foldn
+ p1 p1b p1e p2 p2b p2e p1i p1ib dp dpb dn dnb dps dpsb dns dnsb rsti rstb vg1p vg1n int1
xtrim vdd 0 ib_trim trim4 trim3 trim2 trim1 trim0 foldn foldp trimdac

.option reltol=1e-5
.tran {step} {stop}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(s1p) v(s1n)
run
let s1 = v(s1p) - v(s1n)
linearize s1
wrdata settle_waves.txt s1
echo settle run complete
.endc
.end
"""

SETTLE_GAP = 5e-9
SETTLE_EDGE = 2e-9
SETTLE_LEAD = 2e-9
SETTLE_START = 3 * PERIOD
SETTLE_HOLD = 5e-6
SETTLE_POINT = 2e-9
# two pumping cycles at +0.175 V with decision 0 take int1 to +0.27 V, then -0.25 V with decision 1 moves it by
# -0.15 V, the reversing step of the worst state
PUMP_INPUT = 0.175
STEP_INPUT = -0.25


def phase_edges(cycles, hold):
    """Rise and fall times of phase 1 and phase 2 for each cycle; the last phase 2 is held."""
    ones, twos = [], []
    for cycle in range(cycles):
        start = SETTLE_START + cycle * PERIOD
        ones.append((start + SETTLE_GAP, start + PERIOD / 2 - SETTLE_GAP))
        fall = start + PERIOD - SETTLE_GAP if cycle < cycles - 1 else start + PERIOD / 2 + SETTLE_GAP + hold
        twos.append((start + PERIOD / 2 + SETTLE_GAP, fall))
    return ones, twos


def pwl(name, windows, vdd, invert=False, lead=0.0, end=None):
    """A logic source high inside each window (low if inverted); lead ends each window early."""
    low, high = (vdd, 0.0) if invert else (0.0, vdd)
    points = [(0.0, low)]
    for rise, fall in windows:
        points += [(rise, low), (rise + SETTLE_EDGE, high), (fall - lead, high), (fall - lead + SETTLE_EDGE, low)]
    if end is not None and end > points[-1][0]:
        points.append((end, low))
    body = " ".join(f"{time:.9e} {value:.6g}" for time, value in points)
    return f"v{name} {name} 0 pwl({body})"


def settle_deck(folder, header, netlist, vdd):
    ones, twos = phase_edges(3, SETTLE_HOLD)
    stop = twos[-1][1]
    release = SETTLE_START + PERIOD / 4
    lines = [pwl("p1", ones, vdd), pwl("p1b", ones, vdd, True), pwl("p1e", ones, vdd, lead=SETTLE_LEAD),
             pwl("p1i", ones, vdd), pwl("p1ib", ones, vdd, True),
             pwl("p2", twos, vdd), pwl("p2b", twos, vdd, True), pwl("p2e", twos, vdd, lead=SETTLE_LEAD),
             pwl("rsti", [(0.0, release)], vdd), pwl("rstb", [(0.0, release)], vdd, True)]
    # decision 0 in the pumping cycles, 1 in the step
    down, up = twos[:-1], twos[-1:]
    for name, windows in (("dp", up), ("dn", down)):
        lines += [pwl(name, windows, vdd), pwl(f"{name}b", windows, vdd, True),
                  pwl(f"{name}s", windows, vdd), pwl(f"{name}sb", windows, vdd, True)]

    # the input changes in phase 2 of the second pumping cycle, while the input switches are open
    change = twos[1][0] + 100e-9
    pins = []
    for sign in (1, -1):
        pump = COMMON_MODE_OUT + sign * PUMP_INPUT / 2
        step = COMMON_MODE_OUT + sign * STEP_INPUT / 2
        pins.append(f"pwl(0 0 10u {pump:.6g} {change:.9e} {pump:.6g} {change + 5e-9:.9e} {step:.6g})")
    edges = sorted({time for windows in (ones, twos) for window in windows for time in window} | {release})
    pacers = [f"xpace_{k} pacer_edge at={time - 1e-9:.9e}" for k, time in enumerate(edges) if time < stop]
    text = SETTLE.format(header=header, netlist=netlist, root=ROOT, vdd=f"{vdd:.6g}", inp=pins[0], inn=pins[1],
                         phases="\n".join(lines), pacers="\n".join(pacers), step=f"{SETTLE_POINT:g}",
                         stop=f"{stop:.9e}")
    path = folder / "settle.sp"
    path.write_text(text)
    return path, twos[-1][0], stop


def settling_fit(times, values, start, window):
    """Slew rate, linear time constant and doublet of the held phase 2 that starts at start.

    The error is taken against the mean of the last 0.5 us. The slew rate is the steepest slope towards the
    final value, the linear time constant comes from the error between 10 % and 1 % of the step, and the
    doublet from the tail at 1 us and at 3 us after the edge.
    """
    times = numpy.asarray(times)
    values = numpy.asarray(values)
    if times[-1] < start + 4e-6:
        raise BlockError(f"the settling run stops {times[-1] - start:.3g} s after the edge, too early to fit")
    final = float(values[times >= times[-1] - 0.5e-6].mean())
    before = float(numpy.interp(start - 20e-9, times, values))
    step = final - before
    if abs(step) < 0.05:
        raise BlockError(f"the settling run steps int1 by only {step:.3g} V")
    after = times >= start
    elapsed = times[after] - start
    error = (final - values[after]) / step

    slope = numpy.gradient(values[after], times[after]) * numpy.sign(step)
    slew = float(slope[elapsed < 1e-6].max())

    # below about 1 % a slow booster tail can take over, which would read as a slower main pole
    linear = (abs(error) < 1e-1) & (abs(error) > 1e-2) & (elapsed < 1e-6)
    if linear.sum() < 5:
        raise BlockError("too few points between 10 % and 1 % of the step to fit the time constant")
    rate, _ = numpy.polyfit(elapsed[linear], numpy.log(abs(error[linear])), 1)
    if rate >= 0:
        raise BlockError("the error grows where the integrator should settle")
    tau = -1 / float(rate)

    # a tail below 1e-7 of the step, or one that changes sign, is no doublet at this resolution
    early, late = (float(numpy.interp(when, elapsed, error)) for when in (1e-6, 3e-6))
    doublet, doublet_tau = 0.0, 0.0
    if early * late > 0 and abs(late) > 1e-7 and abs(late) < abs(early):
        doublet_tau = 2e-6 / math.log(early / late)
        doublet = early * math.exp(1e-6 / doublet_tau)
    return Settling(tau=tau, slew=slew, doublet=doublet, doublet_tau=doublet_tau, window=window, step=step)


def settle(folder, header, netlist, vdd):
    deck, start, _ = settle_deck(folder, header, netlist, vdd)
    run(deck, "settle run complete")
    waves = read_waves(folder / "settle_waves.txt", ["s1"])
    return settling_fit(waves[:, 0], waves[:, 1], start, PERIOD / 2 - 2 * SETTLE_GAP)


def temperature(celsius):
    return float(celsius) + 273.15


def simulate(folder, header, netlist, vdd, celsius, settling=True):
    """Every block simulation of one corner; with settling off the first integrator settles ideally."""
    folder.mkdir(parents=True, exist_ok=True)
    corner = Corner(temperature=temperature(celsius))
    corner.first = held(folder, "int1", header, netlist, vdd)
    corner.second = held(folder, "int2", header, netlist, vdd)
    if settling:
        corner.settling = settle(folder, header, netlist, vdd)
    return corner


def write_corner(corner, path, heading):
    """Corner parameters as TOML, read back by read_corner."""
    def number(value):
        return f"{float(value):.8g}"

    lines = [f"# {line}" for line in heading] + ["", f"temperature = {number(corner.temperature)}", ""]
    for name in ("first", "second", "settling"):
        lines.append(f"[{name}]")
        for key, value in vars(getattr(corner, name)).items():
            text = "[" + ", ".join(number(item) for item in value) + "]" if isinstance(value, list) else number(value)
            lines.append(f"{key} = {text}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def read_corner(path):
    """Corner parameters kept in a TOML file with the tables first, second and settling."""
    data = tomllib.loads(Path(path).read_text())
    return Corner(temperature=data["temperature"], first=Integrator(**data["first"]),
                  second=Integrator(**data["second"]), settling=Settling(**data["settling"]))
