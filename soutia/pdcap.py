import re
import sys

import numpy as np

from model.fit import check_log, deck_text
from soutia import ngspice
from soutia.follower import probed_cells

DECKS = {
    "main": ngspice.REPOSITORY / "benches" / "pdcap.sp",
    "follower": ngspice.REPOSITORY / "benches" / "pdcap_follower.sp",
}
TARGETS_DEG = (45, 50)
POINT = re.compile(r"^sweep_point\s+(\S+)\s+(\S+)\s*$")


def sweep_points(log, name):
    """Photodiode capacitances (F) and phase margins (deg) echoed by a sweep deck."""
    capacitances, margins = [], []
    for line in log.splitlines():
        match = POINT.match(line.strip())
        if not match:
            continue
        try:
            capacitances.append(float(match.group(1)))
            margins.append(float(match.group(2)))
        except ValueError as error:
            raise ngspice.SimulationError(f"{name}: unmeasured or garbled sweep point: {line.strip()}") from error
    capacitances, margins = np.array(capacitances), np.array(margins)
    if capacitances.size < 2:
        raise ngspice.SimulationError(f"{name}: the sweep printed {capacitances.size} points")
    if not (np.all(np.isfinite(capacitances)) and np.all(np.isfinite(margins))):
        raise ngspice.SimulationError(f"{name}: the sweep holds NaN or infinity")
    if np.any(capacitances <= 0) or np.any(np.diff(capacitances) <= 0):
        raise ngspice.SimulationError(f"{name}: the capacitances must be positive and rise strictly")
    return capacitances, margins


def largest_capacitance(capacitances, margins, target):
    """Capacitance at which the margin falls through target, interpolated linearly.

    The sweep must start at or above the target and cross it exactly once.
    """
    above = np.asarray(margins) >= target
    if not above[0]:
        raise ngspice.SimulationError(f"the margin starts below {target:g} deg")
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if changes.size != 1:
        raise ngspice.SimulationError(f"the margin crosses {target:g} deg {changes.size} times, not once")
    k = changes[0]
    share = (margins[k] - target) / (margins[k] - margins[k + 1])
    return capacitances[k] + share * (capacitances[k + 1] - capacitances[k])


def limits(sweeps):
    """Figures by name, in pF, from {loop: (capacitances, margins)}."""
    figures = {}
    for loop, (capacitances, margins) in sweeps.items():
        for target in TARGETS_DEG:
            figures[f"{loop}_cpd{target}_pf"] = largest_capacitance(capacitances, margins, target) * 1e12
    figures["cpd_limit_pf"] = min(figures[f"{loop}_cpd{max(TARGETS_DEG)}_pf"] for loop in sweeps)
    return figures


def run_bench():
    header, folder, cells, _ = probed_cells("pdcap_cells.spice")

    # one deck at a time, since signoff already runs corners side by side
    sweeps = {}
    for loop, path in DECKS.items():
        name = f"pdcap_{loop}"
        log = ngspice.run(deck_text(path, header, cells), name, folder)
        check_log(log, name)
        sweeps[loop] = sweep_points(log, name)
    return limits(sweeps)


def main():
    try:
        figures = run_bench()
    except ngspice.SimulationError as error:
        print(f"pdcap bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
