"""Bench clock and the pacer settings shared by the transistor-level benches (benches/pacer.spice)."""

PERIOD = 1 / 256e3
EDGE = 5e-9
WINDOW = 25e-9
CYCLE = 8e-9


def pulse(delay, level="{vdd}", period=PERIOD, edge=EDGE, count=None):
    """Body of the bench clock: 50 % duty, 5 ns edges, first rising edge at delay, and low after count periods."""
    stop = "" if count is None else f" {count}"
    return f"pulse(0 {level} {delay:.9e} {edge:g} {edge:g} {period / 2 - edge:.9e} {period:.9e}{stop})"


def corner_pacer(name, delay, window, spacing, period=None):
    """A source whose corners, spacing apart for window after delay, are breakpoints.

    ngspice lands on each breakpoint with its integration order reset and restarts at a tenth of the
    gap, so the step stays far below the spacing. With a period the pattern repeats.
    """
    times = [step * spacing for step in range(round(window / spacing) + 1)]
    if period is not None:
        times.append(period)
    pairs = [f"{time:.6e} {step % 2}" for step, time in enumerate(times)]
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    repeat = " r=0" if period is not None else ""
    return (f"v{name} {name} 0 pwl(\n+ " + "\n+ ".join(rows) + f"){repeat} td={delay:.9e}\n"
            f"r{name} {name} 0 1k")
