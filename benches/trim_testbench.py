"""cocotb testbench of rtl/trim_search.sv around the loop model, run by benches/trim_bench.py."""

import json
import random
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import ideal_loop, trim_search

PERIOD_PS = 3_906_250
FULL_SCALE = 0.5
CYCLES_PER_COUNT = trim_search.SETTLE_CYCLES + trim_search.COUNT_CYCLES
# differential pins once short is released, as a fraction of full scale
PINS = 0.3
# cycles that the result must hold after done
HOLD_CYCLES = 64
RESET_CYCLES = 2
# rst_n rises this long after a rising clock edge, inside the window of the SDC
RELEASE_PS = 50_000
RESET_VALUES = {"trim": trim_search.START_CODE, "short": 1, "done": 0}


class GaussianNoise:
    """Seeded input noise of the loop, one sample a cycle, as a fraction of full scale."""

    def __init__(self, sigma, seed):
        self.sigma = sigma
        self.random = random.Random(seed)

    def sample(self):
        return self.random.gauss(0.0, self.sigma)


class NoisyLoop(ideal_loop.Loop):
    """The ideal loop with noise added at its input on every cycle."""

    def __init__(self, noise, first_bit=0):
        super().__init__(first_bit=first_bit)
        self.noise = noise

    def run(self, x, cycles):
        bits = []
        for _ in range(cycles):
            bits += super().run(x + self.noise.sample(), 1)
        return bits


@dataclass(frozen=True)
class Case:
    """Offset before trim, at 10000 as the model and the offset bench take it, trim steps in mV, and the loop's
    input noise (0 for none)."""

    name: str
    raw_mv: float
    step_mv: float = 1.65
    carry_lsb: float = 1.0
    noise_mv: float = 0.0
    seed: int = 0

    def offset_at(self, code):
        """Offset at a code as a fraction of full scale. Each code subtracts one step and the 01111 to 10000 carry
        subtracts carry_lsb steps. Code k corrects by 2k - 31 half steps, so 10000 already holds one half step of
        correction and the middle of the range lies half a step below it."""
        return (self.raw_mv - (corrected(code, self.carry_lsb) - corrected(trim_search.START_CODE, self.carry_lsb))
                * self.step_mv) * 1e-3 / FULL_SCALE

    def loop(self):
        if self.noise_mv == 0.0:
            return ideal_loop.Loop()
        return NoisyLoop(GaussianNoise(self.noise_mv * 1e-3 / FULL_SCALE, self.seed))


def corrected(code, carry_lsb):
    """Steps that a code subtracts, counted from 00000."""
    return code + (carry_lsb - 1.0) * (code >= trim_search.START_CODE)


def exact(code, step_mv=1.65, carry_lsb=1.0):
    """Offset at 10000 that code leaves at exactly zero."""
    return (corrected(code, carry_lsb) - corrected(trim_search.START_CODE, carry_lsb)) * step_mv


def cases():
    step = 1.65
    found = []

    # across the range
    for k in range(9):
        found.append(Case(f"range_{k}", exact(trim_search.TOP_CODE * (k + 0.5) / 9, step), step))
    found.append(Case("carry_low", 0.282, 1.88, 0.7))
    found.append(Case("carry_high", -1.786, 1.88, 1.3))
    found.append(Case("cold_steps", -0.55, 1.5))

    # both ends and beyond
    found.append(Case("top_exact", exact(trim_search.TOP_CODE), step))
    found.append(Case("bottom_exact", exact(0), step))
    found.append(Case("above_range", 30.0, step))
    found.append(Case("below_range", -30.0, step))

    # code boundaries and points halfway between codes
    for code in (1, 9, 15, 16, 30):
        found.append(Case(f"exact_{code:05b}", exact(code), step))
    for code in (0, 15, 30):
        found.append(Case(f"between_{code:05b}", exact(code + 0.5), step))

    # equal distances in the last comparison keep the lower code
    found.append(Case("tie_00010", exact(2.5, step), step))
    found.append(Case("tie_00111", -13.955, step))

    # noise on
    found.append(Case("noise_small_a", 3.275, step, noise_mv=0.1, seed=1))
    found.append(Case("noise_small_b", exact(9), step, noise_mv=0.1, seed=2))
    found.append(Case("noise_large_a", -8.125, step, noise_mv=1.0, seed=3))
    found.append(Case("noise_large_b", exact(15.5), step, noise_mv=1.0, seed=4))
    found.append(Case("noise_top", exact(trim_search.TOP_CODE), step, noise_mv=1.0, seed=5))
    found.append(Case("noise_bottom", exact(0.5), step, noise_mv=1.0, seed=6))
    return found


class Results:
    def __init__(self, name):
        self.name = name
        self.failures = []
        self.unknown = set()
        self.searches = 0
        self.cycles = 0

    def fail(self, message):
        self.failures.append(message)
        cocotb.log.error("FAIL %s", message)

    def write(self):
        figures = {"failures": self.failures, "unknown_outputs": sorted(self.unknown),
                   "searches": self.searches, "cycles": self.cycles}
        Path(f"{self.name}.json").write_text(json.dumps(figures, indent=1) + "\n")


def outputs(dut):
    """The outputs by name as strings of 0, 1, X and Z, most significant bit first."""
    return {"trim": str(dut.trim.value), "short": str(dut.short.value), "done": str(dut.done.value)}


def unknown_bits(levels):
    names = []
    for name, text in levels.items():
        for position, level in enumerate(text):
            if level not in "01":
                names.append(f"{name}[{len(text) - 1 - position}]" if len(text) > 1 else name)
    return names


async def reset(dut, results, label):
    """Assert rst_n, check the outputs after two clock edges, release it, and wait for the falling edge."""
    dut.rst_n.value = 0
    dut.bs.value = 0
    for _ in range(RESET_CYCLES):
        await RisingEdge(dut.clk)
    await Timer(RELEASE_PS, unit="ps")

    levels = outputs(dut)
    unknown = unknown_bits(levels)
    results.unknown.update(unknown)
    if unknown:
        results.fail(f"{label}: {', '.join(unknown)} unknown after reset")
    elif {name: int(text, 2) for name, text in levels.items()} != RESET_VALUES:
        results.fail(f"{label}: outputs after reset are {levels}")
    dut.rst_n.value = 1
    await FallingEdge(dut.clk)


def schedule(counts, code):
    """Trim code, short and done that the model gives for each cycle after the release of reset."""
    def expected(cycle):
        index = cycle // CYCLES_PER_COUNT
        if index < len(counts):
            return counts[index][0], 1, 0
        return code, 0, 1
    return expected


async def search(dut, case, results, stop_after=None):
    """Reset, release, and close the loop around the search. With stop_after the search is left running
    after that many cycles, and nothing is judged but the cycles up to then."""
    code, counts = trim_search.search(case.offset_at, loop=case.loop())
    expected = schedule(counts, code)
    cycles = len(counts) * CYCLES_PER_COUNT + HOLD_CYCLES
    if stop_after is not None:
        cycles = stop_after

    loop = case.loop()
    await reset(dut, results, case.name)
    results.searches += 1

    # each falling edge runs one cycle of the loop at the present trim and short, for the next rising edge
    first_difference = None
    last = None
    for cycle in range(cycles):
        if cycle:
            await FallingEdge(dut.clk)
        results.cycles += 1
        levels = outputs(dut)
        unknown = unknown_bits(levels)
        if unknown:
            results.fail(f"{case.name}: {', '.join(unknown)} unknown at cycle {cycle}")
            return
        trim, short, done = (int(levels[name], 2) for name in ("trim", "short", "done"))
        last = trim, short, done
        if first_difference is None and (trim, short, done) != expected(cycle):
            first_difference = cycle, (trim, short, done), expected(cycle)

        loop.offset = case.offset_at(trim)
        dut.bs.value = loop.run(0.0 if short else PINS, 1)[0]

    if first_difference is not None:
        cycle, seen, model = first_difference
        results.fail(f"{case.name}: search found {last[0]:05b} (done {last[2]}), model {code:05b}; first difference "
                     f"at cycle {cycle}, trim {seen[0]:05b} short {seen[1]} done {seen[2]} against "
                     f"{model[0]:05b} {model[1]} {model[2]}")


async def start(dut):
    dut.rst_n.value = 0
    dut.bs.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(PERIOD_PS // 4, unit="ps")


@cocotb.test()
async def searches(dut):
    """Every case against the model."""
    results = Results("searches")
    await start(dut)
    for case in cases():
        await search(dut, case, results)
    results.write()


@cocotb.test()
async def reset_in_search(dut):
    """rst_n falls between clock edges in the middle of the trial of bit 3, and the search starts over."""
    results = Results("reset_in_search")
    await start(dut)
    case = Case("reset_in_search", 3.275, noise_mv=0.1, seed=7)
    await search(dut, case, results, stop_after=CYCLES_PER_COUNT + 1000)
    await Timer(PERIOD_PS // 4, unit="ps")
    await search(dut, case, results)
    results.write()
