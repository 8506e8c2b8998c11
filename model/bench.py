"""Error and noise model of the channel at one corner, from its own dll, array, noise and six-hit decks."""

import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import equations as eq  # noqa: E402
import figures  # noqa: E402
import measure  # noqa: E402

DLL_CYCLES = 125
REFERENCE_PHASE = 0.3e-9

# array deck: intervals at the drivers, staggered against the LSB so that the decisions bracket the offset
# at fractions of a stage
ARRAY_INTERVALS = [130e-12, 490e-12, 845e-12]
# The slow line reaches stage 48 about 6.1 ns after START when locked. The sample waits 1.4 ns more, so a
# line up to a fifth slower than its replica still gives its figures rather than a failed conversion.
SAMPLE_AFTER = 7.5e-9
# the line reset follows the sample, and the last conversion's run ends there
ARRAY_RESET = SAMPLE_AFTER + 0.1e-9

# six-hit run: leads past the synchroniser's decision boundary (source edge against the sampler, less the
# clock buffer) that spread the intervals over the window
HIT_LEADS = [40e-12, 222e-12, 404e-12, 586e-12, 768e-12, 950e-12]
# the reset of the operating point pumps both controls up by about 12 mV at tt, which the loops take
# some 20 cycles to pump back
FIRST_HIT_EDGE = 14


def boundary(vdd):
    return 346e-12 if vdd < 1.14 else 234e-12 if vdd < 1.26 else 180e-12


def spacing(vdd):
    """Hits come no closer than the channel's dead time with the fast handshake at this supply."""
    return 13e-9 if vdd < 1.14 else 11e-9


def run_dlls(folder, cycles):
    def one(line):
        where = folder / f"dll_{line}"
        decks.run(decks.dll_deck(line, cycles, where), where, "dll", 30)
        return measure.dll(folder / f"dll_{line}", line)

    with ThreadPoolExecutor(2) as pool:
        slow, fast = pool.map(one, ("slow", "fast"))
    return slow, fast


def main():
    _, _, folder = decks.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    dll_slow, dll_fast = run_dlls(folder, DLL_CYCLES)

    array_text, array_starts = decks.array_deck(dll_slow["vctrl"], dll_fast["vctrl"], ARRAY_INTERVALS, ARRAY_RESET)
    gap = spacing(vdd)
    leads = [boundary(vdd) + lead for lead in HIT_LEADS]
    edges = [REFERENCE_PHASE + FIRST_HIT_EDGE * 1e-9 + n * gap for n in range(len(leads))]
    hits_text, hit_starts = decks.hits_deck(dll_slow["vctrl"], dll_fast["vctrl"], leads, edges[0], gap)

    def array_run():
        decks.run(array_text, folder / "array", "array", 40)
        return measure.array(folder / "array", array_starts, SAMPLE_AFTER)

    def hits_run():
        decks.run(hits_text, folder / "hits", "hits", 40)
        return measure.hits(folder / "hits", hit_starts, gap)

    with ThreadPoolExecutor(2) as pool:
        array_future, hits_future = pool.submit(array_run), pool.submit(hits_run)
        array, hits = array_future.result(), hits_future.result()
    noise = measure.noise(decks.run(decks.noise_deck(dll_slow["vctrl"], dll_fast["vctrl"]), folder / "noise",
                                    "noise", 5))

    boundary_interval = min(hit["interval"] for hit in hits)
    points, slow, fast, result = figures.common(array, dll_slow, dll_fast, boundary_interval)
    model_codes = [eq.code(hit["interval"], points) for hit in hits]
    transistor_codes = [hit["code"] for hit in hits]
    own_codes = [eq.code(record["interval"], points) for record in array["conversions"]]
    terms = figures.noise_terms(noise, slow, fast, dll_slow, dll_fast)
    result = {"agreement_lsb": eq.agreement(model_codes, transistor_codes)} | figures.precision(points, terms) \
        | terms | result
    result["array_agreement_lsb"] = eq.agreement(own_codes, [sum(r["bits"]) for r in array["conversions"]])
    for number, (hit, mine) in enumerate(zip(hits, model_codes), 1):
        result[f"hit{number}_interval_ps"] = hit["interval"]
        result[f"hit{number}_code"] = hit["code"]
        result[f"hit{number}_model_code"] = mine
        result[f"hit{number}_vctrl_slow_mv"] = (hit["vctrl_s"] - dll_slow["vctrl"]) * 1e3
        result[f"hit{number}_vctrl_fast_mv"] = (hit["vctrl_f"] - dll_fast["vctrl"]) * 1e3
    result["hit_spacing_ns"] = gap * 1e9
    figures.report(result)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice took {(usage.ru_utime + usage.ru_stime) / 60:.1f} cpu minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (eq.ModelError, decks.DeckError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
