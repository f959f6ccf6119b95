"""Start-up time and virtual-ground levels from the waveforms written by the startup deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.bitstream import Integral, WaveformError, read_wrdata  # noqa: E402

PERIOD = 1 / 256e3
TOLERANCE = 0.05
DRIFT = 0.01
FLOOR = 10e-9

# branches judged: each block's supply pin and each bias line leaving the bias cell. Every current is
# averaged over one clock period centred on the time judged, so that switching in the logic and the
# switched-capacitor loads is not mistaken for an unsettled bias. The bias lines are read as the drain
# current of each output cascode, so they rely on the schematic's device names.
BRANCHES = {
    "bias": "i(vbias)",
    "int1": "i(vint1)",
    "int2": "i(vint2)",
    "trimdac": "i(vtrim)",
    "logic": "i(vlogic)",
    "line_ota1": "@n.xdut.xbias.xmc1.nsg13_lv_nmos[ids]",
    "line_ota2": "@n.xdut.xbias.xmc2.nsg13_lv_nmos[ids]",
    "line_trim": "@n.xdut.xbias.xmc3.nsg13_lv_nmos[ids]",
}
GROUNDS = {"vg1": ("v(vg1p)", "v(vg1n)"), "vg2": ("v(vg2p)", "v(vg2n)")}

# The settled value is taken late in reset, before rst falls just after 17 periods, because the comparator
# starts to fire at the release and moves the logic current by several percent with the bit pattern. The
# window opens at 13 periods (50.8 us), after the startup row's limit, so that a branch still moving at the
# limit fails the drift check or counts in its settling time. The levels are read ten periods after the
# release, because the second integrator's common mode takes about eight to come to rest.
REFERENCE = (13 * PERIOD, 17 * PERIOD)
AFTER_RELEASE = (27 * PERIOD, 28 * PERIOD)


def settling_time(times, values, reference, window=PERIOD, step=PERIOD / 20, tolerance=TOLERANCE):
    """Time after which the mean over a centred window stays within tolerance of the reference mean."""
    integral = Integral(times, values)
    final = integral.mean(*reference)
    if final < FLOOR:
        raise WaveformError(f"the branch carries {final:g} A in the reference window, so it never biased")
    first = integral.mean(reference[0], reference[0] + window)
    last = integral.mean(reference[1] - window, reference[1])
    if abs(last - first) > DRIFT * final:
        raise WaveformError(f"the branch moves from {first:g} to {last:g} A across the reference window")

    settled = None
    count = int((reference[1] - times[0] - window) / step + 1e-9)
    for k in range(count + 1):
        centre = times[0] + window / 2 + k * step
        inside = abs(integral.mean(centre - window / 2, centre + window / 2) - final) <= tolerance * final
        if not inside:
            settled = None
        elif settled is None:
            settled = centre
    if settled is None:
        raise WaveformError(f"the branch is not within {tolerance:.0%} of {final:g} A by the end of the reference window")
    return settled


def start_up(path, branches=BRANCHES, grounds=GROUNDS, reference=REFERENCE, after=AFTER_RELEASE,
             window=PERIOD, step=PERIOD / 20):
    """Settling time of every branch and the common mode of every virtual ground, at the end of reset and after it."""
    columns = list(branches.values()) + [name for pair in grounds.values() for name in pair]
    times, values = read_wrdata(path, columns)
    wave = dict(zip(columns, values))
    if times[-1] < after[1] * (1 - 1e-9):
        raise WaveformError(f"{path}: the run stops at {times[-1]:g} s, before {after[1]:g} s")

    settling = {}
    for label, column in branches.items():
        try:
            settling[label] = settling_time(times, wave[column], reference, window, step)
        except WaveformError as error:
            raise WaveformError(f"{label}: {error}") from None
    levels = {}
    for label, (positive, negative) in grounds.items():
        common = [(p + n) / 2 for p, n in zip(wave[positive], wave[negative])]
        integral = Integral(times, common)
        levels[f"{label}_reset"] = integral.mean(reference[1] - window, reference[1])
        levels[label] = integral.mean(*after)
    return settling, levels


def slowest(settling):
    """The branch that settles last, and its time."""
    return max(settling.items(), key=lambda item: item[1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        settling, levels = start_up(folder / "startup.txt")
    except WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    print(f"bias_us = {slowest(settling)[1] * 1e6:.4g}")
    for label, seconds in settling.items():
        print(f"settle_{label}_us = {seconds * 1e6:.4g}")
    for label, volts in levels.items():
        print(f"{label}_v = {volts:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
