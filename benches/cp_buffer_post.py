"""Phase margin, unity-gain frequency and offset of the charge pump buffer from its bench's output."""

import math
import os
import sys
from pathlib import Path

from waves import WaveError, read

POINTS = (0.35, 0.55, 0.75)
LOOPS = tuple(f"{part}{index}" for index in range(1, len(POINTS) + 1) for part in ("re", "im"))
LEVELS = tuple(f"{node}{index}" for index in range(1, len(POINTS) + 1) for node in ("in", "o"))


def margin(frequency, loop):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain, given as complex values."""
    if len(frequency) != len(loop) or len(loop) < 2:
        raise WaveError("loop gain and frequency differ in length")
    if abs(loop[0]) <= 1:
        raise WaveError("the loop gain starts below one")
    phase, unwrapped = math.degrees(math.atan2(loop[0].imag, loop[0].real)), []
    for value in loop:
        step = math.degrees(math.atan2(value.imag, value.real))
        while step - phase > 180:
            step -= 360
        while step - phase < -180:
            step += 360
        unwrapped.append(step)
        phase = step
    for k in range(1, len(loop)):
        high, low = abs(loop[k - 1]), abs(loop[k])
        if high >= 1 > low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossing = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
            angle = unwrapped[k - 1] + share * (unwrapped[k] - unwrapped[k - 1])
            return crossing, 180 + angle - 360 * round(unwrapped[0] / 360)
    raise WaveError("the loop gain never falls below one")


def buffer_figures(loops, levels):
    """Margin at each point, the worst margin, the unity-gain frequency there and the worst offset.

    loops holds the real and imaginary parts of each loop gain against frequency, levels the input
    and output of each buffer from the operating-point sweep, whose first point is taken.
    """
    result = {"points": []}
    offsets = []
    for index, level in enumerate(POINTS, start=1):
        frequency, real = loops[f"re{index}"]
        imaginary = loops[f"im{index}"][1]
        crossing, phase_margin = margin(frequency, [complex(a, b) for a, b in zip(real, imaginary)])
        inp, out = levels[f"in{index}"][1][0], levels[f"o{index}"][1][0]
        if abs(inp - level) > 1e-6:
            raise WaveError(f"point {index} sits at {inp} V, not {level} V")
        offsets.append(abs(out - inp))
        result["points"].append((level, phase_margin, crossing))
    worst = min(result["points"], key=lambda point: point[1])
    result["phase_margin_deg"] = worst[1]
    result["unity_gain_mhz"] = worst[2] / 1e6
    result["offset_mv"] = 1e3 * max(offsets)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = buffer_figures(read(folder / "buffer_ac.txt", LOOPS), read(folder / "buffer_op.txt", LEVELS))
    except WaveError as error:
        print(f"cp_buffer_post: {error}", file=sys.stderr)
        return 1
    for level, phase_margin, crossing in figures["points"]:
        tag = f"{level:.2f}".replace(".", "p")
        print(f"phase_margin_{tag}_deg = {phase_margin:.2f}")
        print(f"unity_gain_{tag}_mhz = {crossing / 1e6:.1f}")
    print(f"phase_margin_deg = {figures['phase_margin_deg']:.2f}")
    print(f"unity_gain_mhz = {figures['unity_gain_mhz']:.1f}")
    print(f"offset_mv = {figures['offset_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
