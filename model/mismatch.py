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

# the drawn replicas settle within 1 ps by cycle 65 at tt, which leaves the 20-cycle window with room for
# a slower sample; one that has not settled fails the run
DLL_CYCLES = 100

# the bottom of the architecture's interval window, where a hit at the decision boundary lands
BOUNDARY_INTERVAL_PS = 40.0
RANGE_TOP_PS = 1090.0

# One conversion runs both edges through all 48 stages. A linear offset moves no INL, so one bracket of
# the offset is enough, and the START still rests 2 ns after the line reset as in the corner model.
ARRAY_INTERVALS = [180e-12]


def main():
    _, _, folder = decks.signoff_files()
    dll_slow, dll_fast = bench.run_dlls(folder, DLL_CYCLES)
    text, starts = decks.array_deck(dll_slow["vctrl"], dll_fast["vctrl"], ARRAY_INTERVALS, bench.ARRAY_RESET)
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
