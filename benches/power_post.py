"""Idle current of each block, the energy of one hit and the channel's power at a 10 MHz hit rate."""

import statistics
import sys

import numpy

from channel_post import HIT_RATE
from waves import WaveError, crossings, read_raw, run_folder

# supply source of each block; the bias copies are measured beside the loops and not added to the total
BLOCKS = {
    "clock_buffer": "vclock",
    "replica_slow": "vrep_s",
    "replica_fast": "vrep_f",
    "dll_slow": "vdll_s",
    "dll_fast": "vdll_f",
    "synchroniser": "vsync",
    "sequencer": "vseq",
    "lines": "vlines",
}
COPIES = {"replica_bias_slow": ("vbias_s", "dll_slow"), "replica_bias_fast": ("vbias_f", "dll_fast")}
# whole reference cycles, so that the pump pulses of each cycle weigh alike
IDLE = (19e-9, 35e-9)
HIT_WINDOW = (-0.1e-9, 16.9e-9)
# both halves of the idle window must agree this closely, or the loops were still settling
SETTLED = 0.01
VCTRL_DRIFT = 2e-3


def integral(times, values, start, stop):
    """Trapezoidal integral over [start, stop], with both ends interpolated."""
    times = numpy.asarray(times)
    if not times[0] <= start < stop <= times[-1]:
        raise WaveError(f"{start:.4g} to {stop:.4g} s lies outside the run")
    inside = (times > start) & (times < stop)
    points = numpy.concatenate(([start], times[inside], [stop]))
    samples = numpy.interp(points, times, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) / 2 * numpy.diff(points)))


def mean_over(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def drawn(waves, source):
    """Current that a supply delivers, positive out of its + terminal."""
    return [-value for value in waves[f"i({source})"]]


def idle_currents(waves):
    """Mean current of each supply over the idle window, with checks that the channel had settled."""
    time = waves["time"]
    if time[-1] < IDLE[1]:
        raise WaveError("the run ends inside the idle window")
    middle = (IDLE[0] + IDLE[1]) / 2
    sources = list(BLOCKS.values()) + [source for source, _ in COPIES.values()]
    currents, halves = {}, [0.0, 0.0]
    for source in sources:
        current = drawn(waves, source)
        currents[source] = mean_over(time, current, *IDLE)
        if source in BLOCKS.values():
            halves[0] += mean_over(time, current, IDLE[0], middle)
            halves[1] += mean_over(time, current, middle, IDLE[1])
    if min(halves) <= 0:
        raise WaveError("the supplies deliver no current")
    if abs(halves[1] - halves[0]) > SETTLED * max(halves):
        raise WaveError(f"idle current moved from {halves[0] * 1e6:.1f} to {halves[1] * 1e6:.1f} uA")
    quarter = (IDLE[1] - IDLE[0]) / 4
    for name in ("v(vctrl_s)", "v(vctrl_f)"):
        drift = mean_over(time, waves[name], IDLE[1] - quarter, IDLE[1]) - mean_over(time, waves[name], IDLE[0], IDLE[0] + quarter)
        if abs(drift) > VCTRL_DRIFT:
            raise WaveError(f"{name} drifted by {drift * 1e3:.1f} mV in the idle window")
    return currents


def hit_energies(waves, currents, supply):
    """Energy of the hit from each supply above its idle draw."""
    time = waves["time"]
    hits = crossings(time, waves["v(hit)"], supply / 2)
    if len(hits) != 1:
        raise WaveError(f"{len(hits)} hits in the run, expected one")
    start, stop = hits[0] + HIT_WINDOW[0], hits[0] + HIT_WINDOW[1]
    if start < IDLE[1] or stop > time[-1]:
        raise WaveError("the hit window overlaps the idle window or runs past the end")
    return {source: supply * (integral(time, drawn(waves, source), start, stop) - idle * (stop - start))
            for source, idle in currents.items()}


def figures(waves):
    supply = statistics.mean(waves["v(vdd_clock)"])
    currents = idle_currents(waves)
    energies = hit_energies(waves, currents, supply)
    result = {}
    for block, source in BLOCKS.items():
        result[f"{block}_ua"] = currents[source] * 1e6
        result[f"{block}_mw"] = currents[source] * supply * 1e3
        result[f"{block}_hit_pj"] = energies[source] * 1e12
    for block, (source, loop) in COPIES.items():
        result[f"{block}_ua"] = currents[source] * 1e6
        result[f"{block}_mw"] = currents[source] * supply * 1e3
        result[f"{loop}_rest_ua"] = (currents[BLOCKS[loop]] - currents[source]) * 1e6
    idle = supply * sum(currents[source] for source in BLOCKS.values())
    energy = sum(energies[source] for source in BLOCKS.values())
    result["idle_power_mw"] = idle * 1e3
    result["hit_energy_pj"] = energy * 1e12
    result["power_mw"] = (idle + HIT_RATE * energy) * 1e3
    return result


def main():
    try:
        result = figures(read_raw(run_folder() / "power.raw"))
    except (WaveError, KeyError) as error:
        print(f"power_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
