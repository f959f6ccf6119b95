"""Bench clock and the pacer settings shared by the transistor-level benches (benches/pacer.spice)."""

PERIOD = 1 / 256e3
EDGE = 5e-9
WINDOW = 25e-9
CYCLE = 8e-9


def pulse(delay, level="{vdd}", period=PERIOD, edge=EDGE, count=None):
    """Body of the bench clock: 50 % duty, 5 ns edges, first rising edge at delay, and low after count periods."""
    stop = "" if count is None else f" {count}"
    return f"pulse(0 {level} {delay:.9e} {edge:g} {edge:g} {period / 2 - edge:.9e} {period:.9e}{stop})"
