"""Steady delay, first edge after rest and vctrl slope of the delay_cell bench."""

import math
import sys
from pathlib import Path

from waves import WaveError, crossings, read, run_folder

VCTRL = (0.45, 0.50, 0.55, 0.60, 0.65, 0.70)
POINT_COLUMNS = ("vdd", "vctrl", "replica_in", "replica_out", "line_in", "line_out")
SLOPE_COLUMNS = ("vdd", "vctrl", "replica_in", "replica_out")
CELLS = 4
LOCK = (80e-12, 160e-12)
TARGET = 125e-12
SETTLED_EDGES = 4
VCTRL_TOLERANCE = 1e-3

# A train that still drifts would hide the first-edge error of a lock point, so those points
# must settle tightly. Elsewhere the steady delay only feeds the delay curve, and in the slope
# runs a drift common to both runs cancels.
SETTLE_LOCK = 0.0015
SETTLE_LOOSE = 0.01


def point_name(vctrl):
    return f"{vctrl:.2f}".replace(".", "p")


def rising(wave, half):
    return crossings(wave[0], wave[1], half, rising=True)


def level(waves):
    times, values = waves["vdd"]
    if not 0.5 < values[0] < 2.0:
        raise WaveError(f"supply of {values[0]:.3g} V")
    return 0.5 * values[0]


def control(waves, expected=None):
    values = waves["vctrl"][1]
    if max(values) - min(values) > VCTRL_TOLERANCE:
        raise WaveError("vctrl moves during the run")
    vctrl = values[0]
    if expected is not None and abs(vctrl - expected) > VCTRL_TOLERANCE:
        raise WaveError(f"vctrl is {vctrl:.4f} V where {expected:.2f} V was expected")
    return vctrl


def edge_pairs(start, end):
    """Entry and exit times of each edge through the timed cells; every edge must come out."""
    if len(start) != len(end):
        raise WaveError(f"{len(start)} edges went into the timed cells and {len(end)} came out")
    pairs = list(zip(start, end))
    if any(leave <= enter for enter, leave in pairs):
        raise WaveError("an edge leaves the timed cells before it enters")
    return pairs


def steady_delay(pairs, before=None, tolerance=None):
    """Delay a cell from the last settled edges of the train, those that left before `before`."""
    if before is not None:
        pairs = [pair for pair in pairs if pair[1] < before]
    if len(pairs) < SETTLED_EDGES:
        raise WaveError(f"{len(pairs)} train edges, {SETTLED_EDGES} needed")
    delays = [(leave - enter) / CELLS for enter, leave in pairs[-SETTLED_EDGES:]]
    mean = sum(delays) / len(delays)
    spread = max(delays) - min(delays)
    if tolerance is None:
        tolerance = SETTLE_LOCK if LOCK[0] <= mean <= LOCK[1] else SETTLE_LOOSE
    if spread > tolerance * mean:
        raise WaveError(f"the train has not settled: {spread * 1e12:.3f} ps spread over "
                        f"{mean * 1e12:.2f} ps")
    return mean


def first_delay(start, end):
    """Delay a cell of the line's one edge."""
    if len(start) != 1 or len(end) != 1:
        raise WaveError(f"the line carried {len(start)} and {len(end)} edges, one expected")
    if end[0] <= start[0]:
        raise WaveError("the line edge leaves the timed cells before it enters")
    return (end[0] - start[0]) / CELLS


def point(path, expected):
    """Steady and first-edge delay a cell at one vctrl; steady is None where 1 GHz does not pass."""
    waves = read(path, POINT_COLUMNS)
    half = level(waves)
    vctrl = control(waves, expected)
    line_in = rising(waves["line_in"], half)
    first = first_delay(line_in, rising(waves["line_out"], half))
    replica_in = rising(waves["replica_in"], half)
    replica_out = rising(waves["replica_out"], half)
    passed = [leave for leave in replica_out if leave < line_in[0]]
    if (len(replica_out) < len(replica_in) or len(passed) < SETTLED_EDGES) and first > LOCK[1]:
        return {"vctrl": vctrl, "steady": None, "first": first}
    try:
        steady = steady_delay(edge_pairs(replica_in, replica_out), line_in[0])
    except WaveError as error:
        raise WaveError(f"{path}: {error}") from None
    return {"vctrl": vctrl, "steady": steady, "first": first}


def slope_run(path):
    waves = read(path, SLOPE_COLUMNS)
    half = level(waves)
    pairs = edge_pairs(rising(waves["replica_in"], half), rising(waves["replica_out"], half))
    return control(waves), steady_delay(pairs, tolerance=SETTLE_LOOSE)


def summary(points, low, high):
    """Figures from the points and the two slope runs, each run a (vctrl, steady delay) pair."""
    figures = {}
    for entry in points:
        name = point_name(entry["vctrl"])
        if entry["steady"] is not None:
            figures[f"delay_ps_at_{name}"] = entry["steady"] * 1e12
        figures[f"first_edge_ps_at_{name}"] = entry["first"] * 1e12

    steady = [entry for entry in points if entry["steady"] is not None]
    locked = [entry for entry in steady if LOCK[0] <= entry["steady"] <= LOCK[1]]
    if not locked:
        raise WaveError("no vctrl point has a steady delay between 80 and 160 ps")
    errors = [abs(entry["first"] - entry["steady"]) for entry in locked]
    shares = [abs(entry["first"] - entry["steady"]) / entry["steady"] for entry in locked]
    figures["first_edge_error_ps"] = max(errors) * 1e12
    figures["first_edge_error_pct"] = max(shares) * 100

    nearest = min(steady, key=lambda entry: abs(entry["steady"] - TARGET))
    (low_vctrl, low_delay), (high_vctrl, high_delay) = low, high
    if not high_vctrl > low_vctrl:
        raise WaveError("the slope runs are not in vctrl order")
    if abs(0.5 * (low_vctrl + high_vctrl) - nearest["vctrl"]) > VCTRL_TOLERANCE:
        raise WaveError(f"the slope runs sit at {0.5 * (low_vctrl + high_vctrl):.3f} V, "
                        f"not at the point nearest 125 ps ({nearest['vctrl']:.2f} V)")
    slope = (high_delay - low_delay) / (high_vctrl - low_vctrl)
    figures["slope_ps_per_mv"] = slope * 1e12 / 1e3
    return figures


def figures(folder):
    folder = Path(folder)
    points = []
    for index, vctrl in enumerate(VCTRL):
        entry = point(folder / f"delay_cell_{index}", vctrl)
        if entry["steady"] is None:
            print(f"delay_cell_post: at {vctrl:.2f} V a cell takes {entry['first'] * 1e12:.0f} ps "
                  "and the chain does not carry 1 GHz, so that point has no steady delay",
                  file=sys.stderr)
        points.append(entry)
    low = slope_run(folder / "delay_cell_low")
    high = slope_run(folder / "delay_cell_high")
    return summary(points, low, high)


def main():
    try:
        values = figures(run_folder())
    except WaveError as error:
        print(f"delay_cell_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"delay_cell_post: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
