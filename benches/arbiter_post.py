"""Aperture offset, resolution time constant, kickback and clock-to-q of the arbiter bench."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from waves import WaveError, read_table

COLUMNS = ("time", "v(d_p)", "v(d_n)", "v(clk)", "v(q)", "v(qb)", "v(vdd)")
FIT_WINDOW = 10e-12
LARGE_LEAD = 50e-12
HELD_LEAD = 150e-12
KICK_BEFORE = 20e-12
KICK_AFTER = 200e-12
MIN_SIDE_POINTS = 3


def crossings(time, wave, level, rising):
    """Interpolated times at which the wave crosses level in one direction."""
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


def decisions(waves):
    """One record per clock rising edge: data lead, decision and, where an output rose, its delay."""
    time = waves["time"]
    half = 0.5 * float(np.median(waves["v(vdd)"]))
    clocks = crossings(time, waves["v(clk)"], half, True)
    data = crossings(time, waves["v(d_p)"], half, True)
    if len(clocks) < 2 * MIN_SIDE_POINTS:
        raise WaveError(f"only {len(clocks)} clock edges")
    q_rise = crossings(time, waves["v(q)"], half, True)
    qb_rise = crossings(time, waves["v(qb)"], half, True)
    records = []
    previous = None
    for index, clock in enumerate(clocks):
        last = index + 1 == len(clocks)
        right = time[-1] if last else clocks[index + 1]
        lower = 0.5 * (clocks[index - 1] + clock) if index else time[0]
        upper = time[-1] if last else 0.5 * (clock + right)
        near = data[(data > lower) & (data < upper)]
        if len(near) != 1:
            raise WaveError(f"{len(near)} data edges around the clock edge at {clock * 1e9:.3f} ns")
        sample = right if last else right - 1e-12
        q = value_at(time, waves["v(q)"], sample)
        qb = value_at(time, waves["v(qb)"], sample)
        if abs(q - qb) < 1.6 * half:
            raise WaveError(f"outputs unresolved after the clock edge at {clock * 1e9:.3f} ns "
                             f"(q {q:.3f} V, qb {qb:.3f} V)")
        decision = int(q > qb)
        delay = None
        if previous is not None and decision != previous:
            edges = q_rise if decision else qb_rise
            edges = edges[(edges > clock) & (edges < right)]
            if len(edges) != 1:
                raise WaveError(f"no single output edge after the clock edge at {clock * 1e9:.3f} ns")
            delay = float(edges[0] - clock)
        records.append({"clock": float(clock), "lead": float(clock - near[0]),
                        "decision": decision, "delay": delay})
        previous = decision
    return records


def boundary(records):
    """Data lead at which the decision flips, from the last 0 and the first 1 in lead order."""
    ordered = sorted(records, key=lambda record: record["lead"])
    flags = [record["decision"] for record in ordered]
    if 0 not in flags or 1 not in flags:
        raise WaveError("the decision never flips over the swept leads")
    first_one = flags.index(1)
    if 0 in flags[first_one:]:
        raise WaveError("the decision is not monotonic in the data lead")
    return 0.5 * (ordered[first_one - 1]["lead"] + ordered[first_one]["lead"])


def resolution_fit(records, center, window=FIT_WINDOW):
    """Least-squares t_cq = t0 - tau ln|lead - b| near the boundary; returns (tau, t0, b)."""
    points = [(record["lead"], record["delay"]) for record in records
              if record["delay"] is not None and abs(record["lead"] - center) <= window]
    below = [lead for lead, _ in points if lead < center]
    above = [lead for lead, _ in points if lead > center]
    if len(below) < MIN_SIDE_POINTS or len(above) < MIN_SIDE_POINTS:
        raise WaveError(f"{len(below)} and {len(above)} delays on the two sides of the boundary, "
                         f"{MIN_SIDE_POINTS} needed on each")
    lead = np.array([point[0] for point in points])
    delay = np.array([point[1] for point in points])
    low = max(below)
    high = min(above)
    best = None
    for edge in np.linspace(low, high, 201)[1:-1]:
        basis = np.column_stack([np.ones_like(lead), -np.log(np.abs(lead - edge))])
        solution, residual, _, _ = np.linalg.lstsq(basis, delay, rcond=None)
        error = float(np.sum((basis @ solution - delay) ** 2))
        if best is None or error < best[0]:
            best = (error, float(solution[1]), float(solution[0]), float(edge))
    _, tau, t0, edge = best
    if not tau > 0:
        raise WaveError(f"the clock-to-q delay does not grow towards the boundary (tau {tau:.3g} s)")
    return tau, t0, edge


def clock_to_q(records, lead=LARGE_LEAD):
    """Delay of the output edge at the recorded lead nearest to +lead."""
    found = [record for record in records
             if record["delay"] is not None and record["decision"] == 1
             and abs(record["lead"] - lead) < 0.2 * lead]
    if not found:
        raise WaveError(f"no q edge near a data lead of {lead * 1e12:.0f} ps")
    return min(found, key=lambda record: abs(record["lead"] - lead))["delay"]


def kickback(waves, records, held=HELD_LEAD):
    """Largest excursion of d_p and d_n from their held levels while the arbiter fires.

    Only cycles whose data edge comes well after the clock count, because a rail that has just
    switched is still settling and that slope would read as kickback.
    """
    time = waves["time"]
    worst = None
    for record in records:
        if record["lead"] > -held:
            continue
        start = record["clock"] - KICK_BEFORE
        window = (time >= start) & (time <= record["clock"] + KICK_AFTER)
        for name in ("v(d_p)", "v(d_n)"):
            level = value_at(time, waves[name], start)
            excursion = float(np.max(np.abs(waves[name][window] - level)))
            worst = excursion if worst is None else max(worst, excursion)
    if worst is None:
        raise WaveError(f"no cycle holds the data more than {held * 1e12:.0f} ps from the clock")
    return worst


def figures(path):
    waves = read_table(path, COLUMNS, least_rows=100)
    records = decisions(waves)
    center = boundary(records)
    tau, _, _ = resolution_fit(records, center)
    return {
        "aperture_offset_ps": center * 1e12,
        "resolution_tau_ps": tau * 1e12,
        "kickback_mv": kickback(waves, records) * 1e3,
        "clk_to_q_ps": clock_to_q(records) * 1e12,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("arbiter_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(Path(folder) / "arbiter.txt")
    except WaveError as error:
        print(f"arbiter_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"arbiter_post: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
