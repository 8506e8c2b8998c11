"""Pump currents, compliance window, reset ceiling and phase-detector timing from the pump benches' output.

With the argument release it reads the release sweep of the phase detector instead.
"""

import os
import sys
from pathlib import Path

from waves import WaveError, read

MISMATCH_POINTS = (0.35, 0.55, 0.75)
CENTRE = 0.55
CURRENT_LIMIT = 0.10
MATCH_LIMIT = 0.05
HOLD_LIMIT = 5e-3
PERIOD = 1e-9
SETTLE_CYCLES = 20
SWEEP_POINTS = 10


def interpolate(xs, ys, x):
    for k in range(1, len(xs)):
        if xs[k - 1] <= x <= xs[k]:
            share = (x - xs[k - 1]) / (xs[k] - xs[k - 1])
            return ys[k - 1] + share * (ys[k] - ys[k - 1])
    raise WaveError(f"{x} is outside the sweep")


def mismatch_pct(up, down):
    return 200 * (up - down) / (up + down)


def currents(sweep, up, down):
    """Currents at the centre, worst mismatch over the three points and the compliance window.

    The window is the span around the centre in which both currents stay within 10 % of their
    mean at the centre and within 5 % of each other.
    """
    if not sweep or len(sweep) != len(up) or len(sweep) != len(down):
        raise WaveError("the current sweep is empty or ragged")
    if any(b <= a for a, b in zip(sweep, sweep[1:])):
        raise WaveError("the sweep is not rising")
    up_centre, down_centre = interpolate(sweep, up, CENTRE), interpolate(sweep, down, CENTRE)
    if up_centre <= 0 or down_centre <= 0:
        raise WaveError("a pump current has the wrong sign")
    worst = 0.0
    for level in MISMATCH_POINTS:
        value = mismatch_pct(interpolate(sweep, up, level), interpolate(sweep, down, level))
        if abs(value) > abs(worst):
            worst = value
    nominal = (up_centre + down_centre) / 2

    def inside(k):
        return (abs(up[k] / nominal - 1) <= CURRENT_LIMIT and abs(down[k] / nominal - 1) <= CURRENT_LIMIT
                and abs(mismatch_pct(up[k], down[k])) <= 100 * MATCH_LIMIT)

    centre = min(range(len(sweep)), key=lambda k: abs(sweep[k] - CENTRE))
    if not inside(centre):
        raise WaveError("the pump is out of compliance at the centre")
    low = high = centre
    while low > 0 and inside(low - 1):
        low -= 1
    while high < len(sweep) - 1 and inside(high + 1):
        high += 1
    return {"pump_up_ua": 1e6 * up_centre, "pump_down_ua": 1e6 * down_centre,
            "pump_mismatch_pct": abs(worst), "window_low_v": sweep[low], "window_high_v": sweep[high]}


def crossings(time, values, level, start, stop, rising):
    found = []
    for k in range(1, len(time)):
        if time[k] < start or time[k - 1] > stop:
            continue
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before >= level > after):
            at = time[k - 1] + (level - before) / (after - before) * (time[k] - time[k - 1])
            if start <= at <= stop:
                found.append(at)
    return found


def timing(time, ref, dly, rst_n, up, down, supply):
    """Reset pulse of the last complete cycle with aligned inputs, and the start mask check.

    With aligned inputs the mask drops the first reference edge after the release, and the dn
    flip-flop opens only after that edge, so neither output may rise before the second edge and
    both must rise once within half a period after it.
    """
    half = supply / 2
    release = crossings(time, rst_n, half, time[0], time[-1], True)
    if len(release) != 1:
        raise WaveError("reset is released other than once")
    edges = crossings(time, ref, half, release[0], time[-1], True)
    if len(edges) < 4:
        raise WaveError("too few reference edges after reset")
    second = edges[1]
    early = [crossings(time, wave, half, release[0], second, True) for wave in (up, down)]
    following = [crossings(time, wave, half, second, second + PERIOD / 2, True) for wave in (up, down)]
    mask_ok = int(not early[0] and not early[1] and len(following[0]) == 1 and len(following[1]) == 1)

    start = edges[-2]
    stop = edges[-1]
    dly_edge = crossings(time, dly, half, start - PERIOD / 4, start + PERIOD / 4, True)
    if len(dly_edge) != 1:
        raise WaveError("no delayed edge beside the reference edge")
    marks = []
    for wave in (up, down):
        rise = crossings(time, wave, half, start, stop, True)
        fall = crossings(time, wave, half, start, stop, False)
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise WaveError("no single up and down pulse in the last cycle")
        marks.append((rise[0], fall[0]))
    overlap = min(marks[0][1], marks[1][1]) - max(marks[0][0], marks[1][0])
    return {"reset_pulse_ps": 1e12 * overlap, "start_mask_ok": mask_ok}, edges


def offset(time, current, edges, nominal, settle=SETTLE_CYCLES):
    """Net charge into vctrl per aligned cycle in steady state, as a time at the nominal current.

    The first cycles after the release are left out while the idle buffer settles; the rest are
    integrated edge to edge (ps, positive is up).
    """
    if len(edges) < settle + 2 or nominal <= 0:
        raise WaveError("no steady aligned cycle to integrate")
    start, stop = edges[settle], edges[-1]
    charge = 0.0
    for k in range(1, len(time)):
        if start <= time[k - 1] and time[k] <= stop:
            charge += (current[k] + current[k - 1]) / 2 * (time[k] - time[k - 1])
    cycles = round((stop - start) / PERIOD)
    if cycles < 1:
        raise WaveError("no steady aligned cycle to integrate")
    return 1e12 * charge / cycles / nominal


def first_comparison_ok(time, ref, dly, rst_n, up, down, supply):
    """True when the first dn and up pulses after a release pair a dly edge with the ref edge after it.

    dn must rise first, and the ref edge that set up must be the first one after the dly edge
    that set dn. Any other order, a missing pulse or a pulse that skips an edge is a failure.
    """
    half = supply / 2
    release = crossings(time, rst_n, half, time[0], time[-1], True)
    if len(release) != 1:
        raise WaveError("a swept reset is released other than once")
    end = time[-1]
    up_rise = crossings(time, up, half, release[0], end, True)
    down_rise = crossings(time, down, half, release[0], end, True)
    if not up_rise or not down_rise or down_rise[0] >= up_rise[0]:
        return False
    dly_edges = [edge for edge in crossings(time, dly, half, time[0], end, True) if edge < down_rise[0]]
    ref_edges = crossings(time, ref, half, time[0], end, True)
    if not dly_edges:
        return False
    after = [edge for edge in ref_edges if edge > dly_edges[-1]]
    before_up = [edge for edge in ref_edges if edge < up_rise[0]]
    return bool(after and before_up and after[0] == before_up[-1])


def release_failures(time, ref, dly, sweeps, supply):
    """Number of swept releases, given as (rst_n, up, dn) waveforms, whose first comparison is wrong."""
    if not sweeps:
        raise WaveError("no swept release")
    return sum(not first_comparison_ok(time, ref, dly, rst_n, up, down, supply) for rst_n, up, down in sweeps)


def ceiling(time, vctrl):
    """Control voltage held under reset; it must not drift by more than 5 mV over the run."""
    if abs(vctrl[-1] - vctrl[0]) > HOLD_LIMIT:
        raise WaveError(f"vctrl moved from {vctrl[0]:.3f} V to {vctrl[-1]:.3f} V under reset")
    return vctrl[-1]


def pump_figures(folder):
    dc = read(folder / "pump_dc.txt", ("up", "down", "up2", "down2"))
    sweep = dc["up"][0]
    up, down, up2, down2 = ([-value for value in dc[name][1]] for name in ("up", "down", "up2", "down2"))
    figures = currents(sweep, up, down)
    high = currents(sweep, up2, down2)

    names = ("ref", "dly", "rst_n", "up", "dn", "vc", "loop", "loop2")
    traces = read(folder / "pump_tran.txt", names)
    time = traces["ref"][0]
    wave = {name: trace[1] for name, trace in traces.items()}
    supply = float(os.environ.get("SIGNOFF_VDD", max(wave["ref"])))
    found, edges = timing(time, wave["ref"], wave["dly"], wave["rst_n"], wave["up"], wave["dn"], supply)
    figures.update(found)
    nominal = 1e-6 * (figures["pump_up_ua"] + figures["pump_down_ua"]) / 2
    figures["pump_offset_ps"] = offset(time, wave["loop"], edges, nominal)
    nominal = 1e-6 * (high["pump_up_ua"] + high["pump_down_ua"]) / 2
    figures["pump_offset_50ua_ps"] = offset(time, wave["loop2"], edges, nominal)
    figures["pump_mismatch_50ua_pct"] = high["pump_mismatch_pct"]
    figures["ceiling_v"] = ceiling(time, wave["vc"])
    return figures


def release_figures(folder):
    names = ("ra0", "da0") + tuple(f"{node}{k}" for k in range(SWEEP_POINTS) for node in ("rn", "u", "d"))
    waves = read(folder / "pfd_release.txt", names)
    time = waves["ra0"][0]
    sweeps = [tuple(waves[f"{node}{k}"][1] for node in ("rn", "u", "d")) for k in range(SWEEP_POINTS)]
    supply = float(os.environ.get("SIGNOFF_VDD", max(waves["ra0"][1])))
    return {"release_failures": release_failures(time, waves["ra0"][1], waves["da0"][1], sweeps, supply)}


PUMP_FIGURES = ("reset_pulse_ps", "pump_up_ua", "pump_down_ua", "pump_mismatch_pct", "pump_mismatch_50ua_pct",
                "window_low_v", "window_high_v", "ceiling_v", "start_mask_ok", "pump_offset_ps",
                "pump_offset_50ua_ps")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    release = argv == ["release"]
    if argv and not release:
        print(f"pump_post: unknown arguments {' '.join(argv)}", file=sys.stderr)
        return 2
    try:
        figures = release_figures(folder) if release else pump_figures(folder)
    except WaveError as error:
        print(f"pump_post: {error}", file=sys.stderr)
        return 1
    for name in ("release_failures",) if release else PUMP_FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
