"""Lock, static phase error and loop figures of a dll bench."""

import statistics
import sys

from waves import WaveError, crossings, first_after, read, run_folder, value_at

TOLERANCE = 5e-12
SETTLED = 20


def phase_errors(ref, taps, dly, release, period):
    """Per reference cycle after release: (time of ref edge n+1, dly of wave n minus ref edge n+1).

    Each wave is followed cell by cell from the shaping tap, since a cell is always shorter
    than a period while the whole chain may be longer.
    """
    errors = []
    for start in taps[0]:
        if start < release:
            continue
        when = start
        for tap in taps[1:]:
            when = first_after(tap, when)
            if when is None:
                break
        if when is None:
            break
        out = first_after(dly, when)
        launch = first_after(ref, start)
        if out is None or launch is None:
            break
        target = first_after(ref, launch + period / 2)
        if target is None:
            break
        errors.append((target, out - target))
    return errors


def lock_cycles(errors, release, period, tolerance=TOLERANCE):
    """Cycles from release to the last entry into the tolerance band; None if it never stays there."""
    outside = [k for k, (_, error) in enumerate(errors) if abs(error) > tolerance]
    if not errors or (outside and outside[-1] >= len(errors) - SETTLED):
        return None
    first_inside = outside[-1] + 1 if outside else 0
    return (errors[first_inside][0] - release) / period


def loop_gain(errors, final, low=2 * TOLERANCE, high=20 * TOLERANCE):
    """Median of 1 - d(n+1)/d(n), d being the distance to the settled error, while it decays from high to low."""
    distance = [error - final for _, error in errors]
    outside = [k for k, value in enumerate(distance) if abs(value) >= high]
    peak = outside[-1] if outside else 0
    ratios = []
    for now, later in zip(distance[peak:], distance[peak + 1:]):
        if low < abs(now) < high and now * later > 0:
            ratios.append(1 - later / now)
    return statistics.median(ratios) if ratios else None


def overshoot(errors):
    """Largest error of the opposite sign to the first one."""
    if not errors:
        return None
    sign = 1 if errors[0][1] > 0 else -1
    opposite = [-sign * error for _, error in errors if error * sign < 0]
    return max(opposite, default=0.0)


def figures(waves, taps):
    rst_t, rst_v = waves["rst_n"]
    high = max(rst_v)
    half = high / 2
    release = crossings(rst_t, rst_v, half, rising=True)
    if not release:
        raise WaveError("reset is never released")
    release = release[0]
    ref = crossings(*waves["ref"], half)
    dly = crossings(*waves["dly"], half)
    tap_edges = [crossings(*waves[name], half) for name in taps]
    if len(ref) < 3:
        raise WaveError("the reference tap does not toggle")
    period = statistics.median(b - a for a, b in zip(ref, ref[1:]))
    errors = phase_errors(ref, tap_edges, dly, release, period)
    if len(errors) < SETTLED + 1:
        raise WaveError(f"only {len(errors)} compared cycles")
    vctrl_t, vctrl_v = waves["vctrl"]
    ceiling = value_at(vctrl_t, vctrl_v, release)
    settled = [error for _, error in errors[-SETTLED:]]
    locked_vctrl = statistics.mean(value_at(vctrl_t, vctrl_v, when) for when, _ in errors[-SETTLED:])
    result = {
        "lock_cycles": lock_cycles(errors, release, period),
        "phase_error_ps": statistics.mean(settled) * 1e12,
        "phase_error_ripple_ps": (max(settled) - min(settled)) * 1e12,
        "start_error_ps": errors[0][1] * 1e12,
        "vctrl_locked_v": locked_vctrl,
        "vctrl_ceiling_v": ceiling,
        "compliance_margin_v": ceiling - locked_vctrl,
        "loop_gain": loop_gain(errors, statistics.mean(settled)),
        "overshoot_ps": overshoot(errors) * 1e12,
        "cycles_compared": len(errors),
    }
    return result


def main(argv):
    cells = int(argv[1])
    taps = [f"c{k}" for k in range(cells + 1)]
    names = ["rst_n", "ref", "dly", "vctrl", *taps]
    try:
        waves = read(run_folder() / "dll.txt", names)
        result = figures(waves, taps)
    except WaveError as error:
        print(f"dll_post: {error}", file=sys.stderr)
        return 1
    if result["lock_cycles"] is None:
        # never settled: no lock figure is printed, so every lock row fails rather than passing on the run's length
        print(f"dll_post: not locked within {result['cycles_compared']} cycles", file=sys.stderr)
    for name, value in result.items():
        if value is None:
            if name != "lock_cycles":
                print(f"dll_post: {name} could not be found", file=sys.stderr)
            continue
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
