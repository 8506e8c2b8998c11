"""Conversion figures of the channel deck: codes against intervals, conversion time and power."""

import math
import statistics
import sys

from waves import WaveError, crossings, first_after, read_raw, run_folder, value_at

STAGES = 48
HIT_RATE = 10e6
PERIOD = 1e-9
IDLE_SPAN = 15e-9
IDLE_GUARD = 0.5e-9
HIT_LEAD = 0.1e-9
HIT_GUARD = 0.2e-9
REGULAR = 5
SAMPLE_DELAY = 0.2e-9
BIAS_NETS = ("vbn_s", "vbp_s", "vbn_f", "vbp_f")
AVERAGE_STEP = 0.05e-9
LSB = 25e-12
HOLD_CYCLES = 64
CLOCK_PERIOD = 2e-9
LOGIC_LATENCY = 19e-9
COUNT_PERIOD = 4096
PERIODS_PER_COARSE = 40
TIMESTAMP_WRAP = 163840
BUSES = (("timestamp", 18), ("fine", 6), ("coarse", 12))


def line_fit(xs, ys):
    """Least-squares straight line y = a + b x."""
    if len(xs) < 2:
        raise WaveError("a fit needs two hits")
    mean_x, mean_y = statistics.mean(xs), statistics.mean(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise WaveError("every hit had the same interval")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return mean_y - slope * mean_x, slope


def thermometer(bits):
    """Code of a word (its count of ones) and its bubbles (ones after the first zero)."""
    code = sum(bits)
    bubbles = sum(1 for k, bit in enumerate(bits) if bit and k >= code)
    return code, bubbles


def integral(times, values, start, stop):
    """Trapezoidal integral over [start, stop]."""
    total, previous = 0.0, None
    for when, value in zip(times, values):
        if when < start:
            continue
        if when > stop:
            break
        if previous is not None:
            total += (when - previous[0]) * (value + previous[1]) / 2
        previous = (when, value)
    if previous is None:
        raise WaveError("the window holds no sample")
    return total


def convert(waves, last_is_release):
    """One record a hit: its interval, its words, its codes and its conversion time."""
    time = waves["time"]
    high = max(waves["v(vdd)"])
    half = high / 2
    hits = crossings(time, waves["v(hit)"], half)
    words = crossings(time, waves["v(word_valid)"], half)
    starts = crossings(time, waves["v(xch.start_p)"], half)
    stops = crossings(time, waves["v(xch.stop_p)"], half)
    if not hits:
        raise WaveError("no hit reached the channel")
    records = []
    for index, hit in enumerate(hits):
        following = hits[index + 1] if index + 1 < len(hits) else time[-1]
        mine = [word for word in words if hit < word <= following]
        start, stop = first_after(starts, hit), first_after(stops, hit)
        record = {"hit": hit, "words": len(mine), "release": last_is_release and index == len(hits) - 1}
        if start is not None and stop is not None and start < following and stop < following:
            record["interval"] = stop - start
        if mine:
            sample = mine[0] + SAMPLE_DELAY
            bits = [value_at(time, waves[f"v(therm{k})"], sample) > half for k in range(STAGES)]
            record["code"], record["bubbles"] = thermometer(bits)
            record["ready"] = mine[0] - hit
        records.append(record)
    return records


def judge(records):
    """Figures from the records; a regular hit with no word or two words is a full-scale error."""
    regular = [record for record in records if not record["release"]]
    fitted = [record for record in regular if record["words"] == 1 and "interval" in record]
    offset, slope = line_fit([record["interval"] for record in fitted], [record["code"] for record in fitted])
    if slope <= 0:
        raise WaveError("codes fall as intervals grow")
    errors = []
    for record in records:
        if record["words"] == 0 and record["release"]:
            continue
        if record["words"] != 1 or "interval" not in record:
            errors.append(float(STAGES))
            continue
        errors.append(abs(record["code"] - (offset + slope * record["interval"])))
    return {
        "code_error_lsb": max(errors),
        "mean_lsb_ps": 1e12 / slope,
        "ready_ns": max(record["ready"] for record in records if "ready" in record) * 1e9,
        "word_errors": sum(1 for record in regular if record["words"] != 1),
        "bubbles": sum(record.get("bubbles", 0) for record in records),
        "hits": len(records),
    }


def cases(records):
    """Figures of the handshake cases: every hit gives exactly one word, the last (at reset release) one or none."""
    errors = sum(1 for record in records if record["words"] > 1 or (record["words"] == 0 and not record["release"]))
    ready = [record["ready"] for record in records if "ready" in record]
    if not ready:
        raise WaveError("no hit gave a word")
    return {"word_errors": errors, "ready_ns": max(ready) * 1e9, "hits": len(records)}


def power(waves, hits):
    """Idle power before the first hit plus the hit rate times the mean energy of the regular hits, in mW.

    Each hit's energy is taken up to the next hit, so the window holds the line reset and the re-arm.
    """
    time, current, supply = waves["time"], waves["i(vdd)"], waves["v(vdd)"]
    drawn = [-i * v for i, v in zip(current, supply)]
    idle_stop = hits[0] - IDLE_GUARD
    idle_start = idle_stop - IDLE_SPAN
    if idle_start < time[0]:
        raise WaveError("the first hit leaves no idle window after lock")
    idle = integral(time, drawn, idle_start, idle_stop) / IDLE_SPAN
    energies = []
    for index, hit in enumerate(hits):
        if index + 1 >= len(hits):
            break
        start, stop = hit - HIT_LEAD, hits[index + 1] - HIT_GUARD
        energies.append(integral(time, drawn, start, stop) - idle * (stop - start))
    if not energies:
        raise WaveError("the energy of a hit needs two hits")
    energy = statistics.mean(energies)
    return {"idle_power_mw": idle * 1e3, "hit_energy_pj": energy * 1e12, "power_mw": (idle + HIT_RATE * energy) * 1e3}


def stop_sources(waves, hits):
    """The rising reference edge whose gate clock passed STOP, and stop_out, for each hit that gave a STOP.

    The gate clock edge that passed STOP is the last one before STOP rises, and its reference edge is the
    last one before it. A decision that resolves late takes STOP on the next edge, so that edge must be the
    sampler's own edge or the one after it, or the run fails.
    """
    time = waves["time"]
    half = max(waves["v(vdd)"]) / 2
    references = crossings(time, waves["v(ref_clk)"], half)
    decisions = crossings(time, waves["v(xch.xsync.sq)"], half)
    gates = crossings(time, waves["v(xch.xsync.gck)"], half)
    stops = crossings(time, waves["v(xch.stop_p)"], half)
    outputs = crossings(time, waves["v(stop_out)"], half)
    sources = {}
    for index, hit in enumerate(hits):
        following = hits[index + 1] if index + 1 < len(hits) else time[-1]
        stop = first_after(stops, hit)
        if stop is None or stop >= following:
            continue
        label = f"the hit at {hit * 1e9:.3f} ns"
        decision, output = first_after(decisions, hit), first_after(outputs, hit)
        if decision is None or decision >= stop:
            raise WaveError(f"{label} has no sampler decision before its STOP")
        if output is None or output >= following:
            raise WaveError(f"{label} has a STOP but no stop_out")
        passed = [edge for edge in gates if hit < edge < stop]
        if not passed:
            raise WaveError(f"{label} has no gate clock edge before its STOP")
        sampled = [edge for edge in references if edge <= decision]
        source = [edge for edge in references if edge <= passed[-1]]
        if not sampled or not source:
            raise WaveError(f"{label} has no reference edge before its decision")
        moved = (source[-1] - sampled[-1]) / PERIOD
        if min(abs(moved), abs(moved - 1)) > 0.25:
            raise WaveError(f"the gate clock of {label} comes {moved:.2f} periods after the sampler's edge")
        if output < source[-1]:
            raise WaveError(f"stop_out of {label} comes before its reference edge")
        sources[hit] = (len(source), source[-1], output)
    return sources


def stop_out_delays(waves, hits):
    """Earliest and latest stop_out after the rising reference edge whose gate clock passed STOP, in ns."""
    delays = [output - edge for _, edge, output in stop_sources(waves, hits).values()]
    if not delays:
        raise WaveError("no hit gave a STOP")
    return {"stop_out_min_ns": min(delays) * 1e9, "stop_out_max_ns": max(delays) * 1e9}


def bus_value(waves, name, width, when, half):
    time = waves["time"]
    return sum(1 << bit for bit in range(width) if value_at(time, waves[f"v({name}{bit})"], when) > half)


def hold_end(clocks, releases, when):
    """The last clk edge of the ready hold that covers a read at the given time."""
    before = [release for release in releases if release < when]
    if not before:
        raise WaveError(f"the logic read a word at {when * 1e9:.3f} ns before any reset release")
    edges = [edge for edge in clocks if edge > before[-1]]
    return edges[HOLD_CYCLES - 1] if len(edges) >= HOLD_CYCLES else math.inf


def logic_words(waves, records, sources=None):
    """The logic's handling of each word: acked once, dropped in the ready hold or kept, and its timestamp.

    A word read at the 64th clk edge after the reset release or earlier must be dropped, a later one kept.
    A word that comes less than the logic's latency (three clk edges to the read, six to the output)
    before the end of the run is counted as unjudged.
    A kept word's timestamp, fine and coarse must equal what the channel's own word and the count of the
    reference edge that became STOP give. Its timestamp less the hit time in LSBs, against the first kept
    word, is reported as a spread: the channel's LSB differs from 25 ps, so this spread is no exact check.
    sources maps each hit to its STOP edge (stop_sources); without it no word may be kept.
    """
    time = waves["time"]
    half = max(waves["v(vdd)"]) / 2
    acks = crossings(time, waves["v(ack)"], half)
    outputs = crossings(time, waves["v(ts_valid)"], half)
    clocks = crossings(time, waves["v(clk_logic)"], half)
    releases = crossings(time, waves["v(rst_n)"], half)
    counts = {"words_kept": 0, "words_dropped": 0, "words_unjudged": 0, "logic_word_errors": 0, "timestamp_errors": 0}
    claimed, offsets = set(), []
    for index, record in enumerate(records):
        if record["words"] == 0:
            continue
        word = record["hit"] + record["ready"]
        # the logic reads the next word only once it has arrived, so this word's ack and output come before it
        later = [other["hit"] + other["ready"] for other in records[index + 1:] if other["words"]]
        following = later[0] if later else time[-1]
        mine = [edge for edge in acks if word < edge <= following]
        given = [edge for edge in outputs if word < edge <= following]
        claimed.update(given)
        if time[-1] - word < LOGIC_LATENCY:
            counts["words_unjudged"] += 1
            continue
        if len(mine) != record["words"] or len(given) > len(mine):
            counts["logic_word_errors"] += 1
            continue
        keep = mine[0] > hold_end(clocks, releases, mine[0]) + CLOCK_PERIOD / 2
        if bool(given) != keep:
            counts["logic_word_errors"] += 1
        if not given:
            counts["words_dropped"] += 1
            continue
        counts["words_kept"] += 1
        if sources is None or record["hit"] not in sources or "code" not in record:
            raise WaveError(f"the kept word of the hit at {record['hit'] * 1e9:.3f} ns has no STOP edge to check")
        edges, _, _ = sources[record["hit"]]
        sample = given[0] + CLOCK_PERIOD / 2
        stamp, fine, coarse = (bus_value(waves, name, width, sample, half) for name, width in BUSES)
        count = edges % COUNT_PERIOD
        expected = (PERIODS_PER_COARSE * count - record["code"]) % TIMESTAMP_WRAP
        if (stamp, fine, coarse) != (expected, record["code"], count):
            counts["timestamp_errors"] += 1
        record["timestamp"] = stamp
        offsets.append(stamp - record["hit"] / LSB)
    counts["logic_word_errors"] += sum(1 for edge in outputs if edge not in claimed)
    if offsets:
        counts["timestamp_hit_spread_lsb"] = max(offsets) - min(offsets)
    return counts


def period_average(times, values, starts):
    """Mean of the wave over one reference period from each start, which takes out the 1 GHz ripple."""
    import numpy

    times, values = numpy.asarray(times), numpy.asarray(values)
    steps = numpy.diff(times) * (values[1:] + values[:-1]) / 2
    cumulative = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    starts = numpy.asarray(starts)
    return (numpy.interp(starts + PERIOD, times, cumulative) - numpy.interp(starts, times, cumulative)) / PERIOD


def bias_excursions(waves, hits):
    """Largest excursion of each bias net's period average while the lines run, and what is left at re-arm, in mV.

    The lines run from the hit until done rises at the tail of the fast line; the reference is the period
    just before the hit. The line reset kicks the bias nets much harder, so the period before ready rises
    again is reported too, since the next hit may come right then.
    """
    import numpy

    time = waves["time"]
    half = max(waves["v(vdd)"]) / 2
    dones = crossings(time, waves["v(xch.done)"], half)
    readies = crossings(time, waves["v(ready)"], half)
    result, residual = {}, {}
    for net in BIAS_NETS:
        values = waves[f"v(xch.{net})"]
        worst, left = None, None
        for index, hit in enumerate(hits):
            following = hits[index + 1] if index + 1 < len(hits) else time[-1]
            done = first_after(dones, hit)
            if done is None or done >= following or hit - PERIOD < time[0]:
                continue
            before = period_average(time, values, [hit - PERIOD])[0]
            starts = numpy.arange(hit, max(hit, done - PERIOD) + AVERAGE_STEP / 2, AVERAGE_STEP)
            excursion = float(numpy.max(numpy.abs(period_average(time, values, starts) - before)))
            worst = excursion if worst is None else max(worst, excursion)
            ready = first_after(readies, hit)
            if ready is not None and ready < following:
                rest = abs(float(period_average(time, values, [ready - PERIOD])[0] - before))
                left = rest if left is None else max(left, rest)
        if worst is None:
            raise WaveError(f"no conversion reached done within the run, so {net} has no excursion")
        if left is None:
            raise WaveError(f"no conversion re-armed within the run, so {net} has no residual")
        result[f"bias_{net}_mv"] = worst * 1e3
        residual[f"bias_{net}_rearm_mv"] = left * 1e3
    result["bias_excursion_mv"] = max(result.values())
    result |= residual
    result["bias_rearm_mv"] = max(residual.values())
    return result


def dead_time(waves, hits):
    """Longest time from a hit to ready rising again, in ns."""
    time = waves["time"]
    readies = crossings(time, waves["v(ready)"], max(waves["v(vdd)"]) / 2)
    times = []
    for hit in hits:
        ready = first_after(readies, hit)
        if ready is None:
            raise WaveError(f"the channel never re-armed after the hit at {hit * 1e9:.3f} ns")
        times.append(ready - hit)
    return {"dead_time_ns": max(times) * 1e9}


def main(argv):
    try:
        if argv[1:] not in ([], ["cases"]):
            raise WaveError(f"unknown mode {' '.join(argv[1:])}")
        waves = read_raw(run_folder() / "channel.raw")
        records = convert(waves, last_is_release=argv[1:] == ["cases"])
        if argv[1:] == ["cases"]:
            result = cases(records)
            result |= logic_words(waves, records)
        else:
            hits = [record["hit"] for record in records]
            result = judge(records)
            result |= power(waves, hits[:REGULAR + 1])
            result |= stop_out_delays(waves, hits)
            result |= logic_words(waves, records, stop_sources(waves, hits))
            result |= bias_excursions(waves, hits)
            result |= dead_time(waves, hits[:-1])
    except (WaveError, KeyError) as error:
        print(f"channel_post: {error}", file=sys.stderr)
        return 1
    for number, record in enumerate(records):
        interval = f"{record['interval'] * 1e12:.1f} ps" if "interval" in record else "none"
        code = record.get("code", "none")
        stamp = record.get("timestamp", "none")
        print(f"hit {number}: at {record['hit'] * 1e9:.3f} ns, interval {interval}, words {record['words']}, code {code}, "
              f"timestamp {stamp}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
