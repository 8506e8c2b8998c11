"""Figures of the synchroniser testbench from the waveforms that the deck writes."""

import sys

import numpy as np

from waves import WaveError, read, run_folder

COLUMNS = ["vdd", "hit", "ref", "rst", "start_p", "stop_p", "ref_clk", "stop_out", "ref_s_p", "ref_s_n", "ref_f_p", "ref_f_n"]
PAIRS = [("ref_s_p", "ref_s_n"), ("ref_f_p", "ref_f_n")]
PERIOD = 1e-9
# hits this close to the boundary sit in the metastable band and are left out of the offset
BAND = 30e-12


def read_waveforms(path):
    """Time and named columns of the deck's wrdata file."""
    waves = read(path, COLUMNS)
    time = np.array(waves[COLUMNS[0]][0])
    if len(time) < 10 or np.any(np.diff(time) <= 0):
        raise WaveError(f"{path} holds no usable table")
    return time, {name: np.array(values) for name, (_, values) in waves.items()}


def crossings(time, signal, level, rising=True):
    """Interpolated times where the signal crosses the level in one direction."""
    a, b = signal[:-1], signal[1:]
    if rising:
        index = np.nonzero((a < level) & (b >= level))[0]
    else:
        index = np.nonzero((a >= level) & (b < level))[0]
    return time[index] + (level - a[index]) * (time[index + 1] - time[index]) / (b[index] - a[index])


def hit_records(time, waves):
    """One record a hit: hit, first two reference edges after it, START and STOP counts and times.

    A cycle runs from one rising reset edge to the next, and holds one hit.
    """
    half = 0.5 * float(np.median(waves["vdd"]))
    resets = crossings(time, waves["rst"], half)
    hits = crossings(time, waves["hit"], half)
    refs = crossings(time, waves["ref"], half)
    starts = crossings(time, waves["start_p"], half)
    stops = crossings(time, waves["stop_p"], half)
    copies = crossings(time, waves["stop_out"], half)
    clocks = crossings(time, waves["ref_clk"], half)
    if len(resets) < 2 or len(hits) == 0 or len(refs) < 3:
        raise WaveError("too few reset, hit or reference edges")
    bounds = list(resets) + [time[-1]]
    records = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        inside = hits[(hits > begin) & (hits < end)]
        if len(inside) != 1:
            raise WaveError(f"{len(inside)} hits between resets at {begin:.4e} and {end:.4e} s")
        hit = inside[0]
        after = refs[refs > hit]
        if len(after) < 2:
            raise WaveError(f"no two reference edges after the hit at {hit:.4e} s")
        record = {
            "reset": begin,
            "hit": hit,
            "first": after[0],
            "second": after[1],
            "early_start": starts[(starts > begin) & (starts < hit)],
            "early_stop": stops[(stops > begin) & (stops < hit)],
            "start": starts[(starts > hit) & (starts < end)],
            "stop": stops[(stops > hit) & (stops < end)],
            "stop_out": copies[(copies > hit) & (copies < end)],
            "clocks": clocks[clocks < end],
            "reset_after_edge": begin - refs[refs <= begin][-1] if np.any(refs <= begin) else np.nan,
        }
        record["high_before_hit"] = {
            name: float(np.interp(hit - 20e-12, time, waves[name])) > half for name in ("start_p", "stop_p")}
        records.append(record)
    return records


def reset_violations(records):
    """Resets that leave a STOP without a START before the next hit."""
    count = 0
    for record in records:
        stop_alone = len(record["early_stop"]) > 0 and len(record["early_start"]) == 0
        level = record["high_before_hit"]
        if stop_alone or (level["stop_p"] and not level["start_p"]):
            count += 1
    return count


def decision_figures(records):
    """Boundary, offset, spread, interval range and the count of hits with two STOPs or none.

    The STOP delay from its reference edge may exceed a period at a slow corner, so the chosen edge is
    found from the shortest STOP delay after the first edge, which belongs to a hit that kept that edge.
    """
    bad = 0
    single = []
    for record in records:
        if len(record["stop"]) != 1 or len(record["start"]) != 1 or len(record["stop_out"]) != 1:
            bad += 1
        else:
            single.append(record)
    if not single:
        raise WaveError("no hit gave exactly one START and one STOP")
    delay = min(record["stop"][0] - record["first"] for record in single)
    kept, moved, good, copies = [], [], [], []
    for record in single:
        stop = record["stop"][0]
        start = record["start"][0]
        first_wait = record["first"] - record["hit"]
        late = stop - record["first"] - delay
        if abs(late) < 0.5 * PERIOD:
            chosen, group = record["first"], kept
        elif abs(late - PERIOD) < 0.5 * PERIOD:
            chosen, group = record["first"] + PERIOD, moved
        else:
            raise WaveError(f"STOP at {stop:.4e} s belongs to neither edge after the hit at {record['hit']:.4e} s")
        group.append(first_wait)
        # the reference edge at the clock buffer input that became this STOP
        source = record["clocks"][record["clocks"] <= chosen]
        if len(source) == 0:
            raise WaveError(f"no reference edge at the clock buffer input before {chosen:.4e} s")
        copies.append(record["stop_out"][0] - source[-1])
        good.append((first_wait, stop - start, stop - start - (chosen - record["hit"])))
    if not kept or not moved:
        raise WaveError("the hits do not fall on both sides of the decision boundary")
    boundary = 0.5 * (max(moved) + min(kept))
    offsets = [offset for wait, _, offset in good if abs(wait - boundary) > BAND]
    if not offsets:
        raise WaveError("no hit lies away from the decision boundary")
    intervals = [interval for _, interval, _ in good]
    return {
        "decision_boundary_ps": boundary * 1e12,
        "path_offset_ps": float(np.mean(offsets)) * 1e12,
        "path_offset_spread_ps": (max(offsets) - min(offsets)) * 1e12,
        "interval_min_ps": min(intervals) * 1e12,
        "interval_max_ps": max(intervals) * 1e12,
        "stop_delay_ps": delay * 1e12,
        "stop_out_min_ps": min(copies) * 1e12,
        "stop_out_max_ps": max(copies) * 1e12,
        "boundary_double_or_none": bad,
        "metastable_overlap_ps": max(0.0, max(moved) - min(kept)) * 1e12,
    }


def clock_skew(time, waves):
    """Largest gap between the two rails of a clock buffer pair crossing mid-rail, over both edges."""
    half = 0.5 * float(np.median(waves["vdd"]))
    worst = None
    for rail_p, rail_n in PAIRS:
        for rising in (True, False):
            edges_p = crossings(time, waves[rail_p], half, rising)
            edges_n = crossings(time, waves[rail_n], half, not rising)
            if len(edges_p) < 2 or len(edges_n) < 2:
                raise WaveError(f"{rail_p} or {rail_n} does not switch")
            for edge in edges_p:
                gap = edge - edges_n[np.argmin(np.abs(edges_n - edge))]
                if abs(gap) > 0.25 * PERIOD:
                    raise WaveError(f"{rail_n} has no edge near {rail_p} at {edge:.4e} s")
                if worst is None or abs(gap) > abs(worst):
                    worst = gap
    return abs(worst)


def main():
    try:
        time, waves = read_waveforms(run_folder() / "synchroniser.txt")
        records = hit_records(time, waves)
        figures = decision_figures(records)
        figures["reset_stop_without_start"] = reset_violations(records)
        figures["clock_skew_ps"] = clock_skew(time, waves) * 1e12
    except WaveError as error:
        print(f"synchroniser_post: {error}", file=sys.stderr)
        return 1
    figures["hits"] = len(records)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
