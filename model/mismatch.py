"""Linearity, range and period-boundary step of one mismatch sample, from its own dll and array decks."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bench  # noqa: E402
import decks  # noqa: E402
import equations as eq  # noqa: E402
import figures  # noqa: E402
import measure  # noqa: E402

# a sample that locks near cycle 100 still leaves the dll figures' settled window of 20 cycles
DLL_CYCLES = 125

# the bottom of the architecture's interval window, where a hit at the decision boundary lands
BOUNDARY_INTERVAL_PS = 40.0
RANGE_TOP_PS = 1090.0

# two conversions give every stage delay twice and bracket the offset at two stages
ARRAY_INTERVALS = [180e-12, 720e-12]


def main():
    _, _, folder = decks.signoff_files()
    dll_slow, dll_fast = bench.run_dlls(folder, DLL_CYCLES)
    text, starts = decks.array_deck(dll_slow["vctrl"], dll_fast["vctrl"], ARRAY_INTERVALS)
    decks.run(text, folder / "array", "array", 30)
    array = measure.array(folder / "array", starts, bench.SAMPLE_AFTER)
    _, _, _, result = figures.common(array, dll_slow, dll_fast, BOUNDARY_INTERVAL_PS)
    result["range_margin_ps"] = result["range_end_ps"] - RANGE_TOP_PS
    figures.report(result)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model_mismatch: ngspice took {(usage.ru_utime + usage.ru_stime) / 60:.1f} cpu minutes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (eq.ModelError, decks.DeckError, KeyError, ValueError) as error:
        print(f"model_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
