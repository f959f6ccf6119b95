"""One batch run of ngspice for a command bench."""

import re
import subprocess


class SimulationError(Exception):
    pass


def run(deck, log):
    """Transient iterations of a run of the deck in its own folder; a failed or stopped run raises."""
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    iterations = re.search(r"Transient iterations = (\d+)", text)
    if done.returncode or not iterations or re.search(r"(?m)^(Error|.*[Tt]imestep too small)", text):
        raise SimulationError(f"ngspice failed (exit {done.returncode}), see {log}")
    return int(iterations[1])
