"""Figures that the model takes from its own decks' waveforms and logs."""

import math
import re
import statistics
from pathlib import Path

import decks  # noqa: F401  (puts benches/ on the path)
import dll_post
from equations import ModelError, settle_index
from waves import WaveError, crossings, first_after, read, read_raw, value_at

STAGES = decks.STAGES
CHAINS = {"slow": ("rep_s", 8), "fast": ("rep_f", 10)}

# the settled window is the dll benches' last 20 cycles, which must all lie this close to their mean
SETTLE_BAND_PS = 1.0


def vector(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise ModelError(f"the run saved no {name}")


# dll decks

def dll(folder, line):
    """Locked control, static phase error, control ripple and the chain's slope against the control."""
    cells = decks.LINES[line][1]
    taps = [f"c{k}" for k in range(cells + 1)]
    try:
        waves = read(Path(folder) / "dll.txt", ["rst_n", "ref", "dly", "vctrl", *taps])
        result = dll_post.figures(waves, taps)
        errors, release, period = phase_errors(waves, taps)
    except WaveError as error:
        raise ModelError(f"{line} dll deck: {error}") from None
    try:
        first = settle_index([error * 1e12 for _, error in errors], dll_post.SETTLED, SETTLE_BAND_PS)
    except ModelError as error:
        raise ModelError(f"{line} dll deck: {error}") from None
    settle_cycles = (errors[first][0] - release) / period
    vctrl_t, vctrl_v = waves["vctrl"]
    settled = errors[-dll_post.SETTLED:]
    start, stop = settled[0][0], settled[-1][0]
    window = [v for t, v in zip(vctrl_t, vctrl_v) if start <= t <= stop]
    if len(window) < 10:
        raise ModelError(f"{line} dll deck: no control samples in the settled window")
    wander, ripple = control_ripple(vctrl_t, vctrl_v, start, stop)
    return {
        "vctrl": result["vctrl_locked_v"],
        "phase_error_ps": result["phase_error_ps"],
        "lock_cycles": result["lock_cycles"],
        "settle_cycles": settle_cycles,
        "wander_mv": wander * 1e3,
        "ripple_mv": ripple * 1e3,
    }


def control_ripple(times, values, start, stop, period=1e-9, step=20e-12):
    """Rms of the control's period average about its trend, and rms of what the period average leaves."""
    import numpy

    times, values = numpy.asarray(times), numpy.asarray(values)
    grid = numpy.arange(start, stop - period, step)
    if len(grid) < 10:
        raise ModelError("the settled window is too short for the control ripple")
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(times) * (values[1:] + values[:-1]) / 2)))
    average = (numpy.interp(grid + period, times, cumulative) - numpy.interp(grid, times, cumulative)) / period
    trend = numpy.polyval(numpy.polyfit(grid, average, 1), grid)
    sample = numpy.interp(grid + period / 2, times, values)
    return float(numpy.std(average - trend)), float(numpy.std(sample - average))


def phase_errors(waves, taps):
    high = max(waves["rst_n"][1])
    release = crossings(*waves["rst_n"], high / 2)[0]
    ref = crossings(*waves["ref"], high / 2)
    dly = crossings(*waves["dly"], high / 2)
    tap_edges = [crossings(*waves[name], high / 2) for name in taps]
    period = statistics.median(b - a for a, b in zip(ref, ref[1:]))
    return dll_post.phase_errors(ref, tap_edges, dly, release, period), release, period


# array deck

def chain_delay(waves, line, half):
    """Mean delay of the replica chain from its reference tap to its delayed tap over the run, in ps."""
    prefix, cells = CHAINS[line]
    time = vector(waves, "time")
    ref = crossings(time, vector(waves, f"{prefix}_ref"), half)
    dly = crossings(time, vector(waves, f"{prefix}_dly"), half)
    taps = [crossings(time, vector(waves, f"xarray.x{prefix}_c{k}_p"), half) for k in range(cells + 1)]
    if len(ref) < 4:
        raise ModelError(f"the {line} replica chain does not run")
    period = statistics.median(b - a for a, b in zip(ref, ref[1:]))
    errors = dll_post.phase_errors(ref, taps, dly, time[0], period)
    if len(errors) < 3:
        raise ModelError(f"the {line} replica chain gave {len(errors)} waves")
    return (period + statistics.mean(error for _, error in errors[1:])) * 1e12


def conversions(waves, starts, sample_after):
    """Tap times, stage delays, lags and decisions of each conversion of the array deck."""
    time = vector(waves, "time")
    half = max(vector(waves, "vdd")) / 2
    records = []
    for number, start in enumerate(starts):
        sample = start + sample_after
        slow = [first_after(crossings(time, vector(waves, f"xarray.s{k}_p"), half), start) for k in range(STAGES + 1)]
        fast = [first_after(crossings(time, vector(waves, f"xarray.f{k}_p"), half), start) for k in range(STAGES + 1)]
        if any(when is None or when > sample for when in slow + fast):
            raise ModelError(f"conversion {number + 1} of the array deck does not reach every tap in time")
        bits = [1 if value_at(time, vector(waves, f"therm{k}"), sample) > half else 0 for k in range(STAGES)]
        records.append({
            "interval": (fast[0] - slow[0]) * 1e12,
            "slow": [(b - a) * 1e12 for a, b in zip(slow, slow[1:])],
            "fast": [(b - a) * 1e12 for a, b in zip(fast, fast[1:])],
            "lags": [(f - s) * 1e12 for s, f in zip(slow[1:], fast[1:])],
            "bits": bits,
        })
    return records


def array(folder, starts, sample_after):
    try:
        waves = read_raw(Path(folder) / "array.raw")
        half = max(vector(waves, "vdd")) / 2
        result = {"conversions": conversions(waves, starts, sample_after),
                  "chain_slow": chain_delay(waves, "slow", half),
                  "chain_fast": chain_delay(waves, "fast", half)}
    except WaveError as error:
        raise ModelError(f"array deck: {error}") from None
    stages = {line: [statistics.mean(record[line][k] for record in result["conversions"]) for k in range(STAGES)]
              for line in ("slow", "fast")}
    result |= stages
    return result


# noise deck

_NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def noise(log):
    """Starving currents (A) and drain current noise densities (A^2/Hz) by device, from the noise deck's log."""
    currents = dict(re.findall(rf"^i\(vp([np]_[sf])\)\s*=\s*{_NUMBER}", log, re.M))
    spectra = re.findall(rf"^onoise_spectrum\s*=\s*{_NUMBER}", log, re.M)
    names = ["n_s", "p_s", "n_f", "p_f"]
    if sorted(currents) != sorted(names) or len(spectra) != len(names):
        raise ModelError("the noise deck's log lacks a current or a noise figure")
    result = {}
    for name, spectrum in zip(names, spectra):
        current, density = abs(float(currents[name])), float(spectrum) ** 2
        if not (math.isfinite(current) and math.isfinite(density)) or current <= 0:
            raise ModelError(f"noise deck: {name} has current {current} and density {density}")
        result[name] = (current, density)
    slopes = dict(re.findall(rf"^slope_([np]_[sf])\s*=\s*{_NUMBER}", log, re.M))
    if sorted(slopes) != sorted(names):
        raise ModelError("the noise deck's log lacks a current slope")
    for name in names:
        result[f"slope_{name}"] = abs(float(slopes[name]))
    return result


# six-hit run

def hits(folder, starts, spacing):
    """Interval at the line inputs, transistor code and reference lead of each hit."""
    try:
        waves = read_raw(Path(folder) / "hits.raw")
    except WaveError as error:
        raise ModelError(f"six-hit run: {error}") from None
    time = vector(waves, "time")
    half = max(vector(waves, "vdd")) / 2
    slow = crossings(time, vector(waves, "xch.xarray.s0_p"), half)
    fast = crossings(time, vector(waves, "xch.xarray.f0_p"), half)
    words = crossings(time, vector(waves, "word_valid"), half)
    records = []
    for number, start in enumerate(starts):
        following = start + spacing
        begin, end = first_after(slow, start), first_after(fast, start)
        word = first_after(words, start)
        label = f"hit {number + 1} of the six-hit run"
        if begin is None or end is None or end > following:
            raise ModelError(f"{label} gave no START or STOP at the line inputs")
        if word is None or word > following:
            raise ModelError(f"{label} gave no word")
        sample = word + 0.2e-9
        bits = [value_at(time, vector(waves, f"therm{k}"), sample) > half for k in range(STAGES)]
        records.append({"interval": (end - begin) * 1e12, "code": sum(bits), "word_ns": (word - start) * 1e9,
                        "vctrl_s": value_at(time, vector(waves, "xch.vctrl_s"), begin),
                        "vctrl_f": value_at(time, vector(waves, "xch.vctrl_f"), begin)})
    return records
