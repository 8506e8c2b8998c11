"""Phase margin, unity-gain frequency and offset of the charge pump buffer from its bench's output."""

import math
import os
import sys
from pathlib import Path

POINTS = (0.35, 0.55, 0.75)


class BenchError(RuntimeError):
    pass


def read_table(path):
    """Header names and rows of numbers written by wrdata with wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path} has no data")
    names, rows = lines[0], []
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise BenchError(f"{path}: a row has {len(fields)} fields for {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: unreadable row {' '.join(fields)}") from None
    return names, rows


def margin(frequency, loop):
    """Unity-gain frequency (Hz) and phase margin (deg) of a loop gain, given as complex values."""
    if len(frequency) != len(loop) or len(loop) < 2:
        raise BenchError("loop gain and frequency differ in length")
    if abs(loop[0]) <= 1:
        raise BenchError("the loop gain starts below one")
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
    raise BenchError("the loop gain never falls below one")


def buffer_figures(ac_names, ac_rows, op_names, op_rows):
    """Margin at each point, the worst margin, the unity-gain frequency there and the worst offset."""
    frequency = [row[0] for row in ac_rows]
    if ac_names.count("frequency") != 1 or len(op_rows) != 1:
        raise BenchError("unexpected bench output")
    result = {"points": []}
    offsets = []
    for index, level in enumerate(POINTS, start=1):
        name = f"loop{index}"
        if ac_names.count(name) != 2:
            raise BenchError(f"{name} is missing")
        column = ac_names.index(name)
        loop = [complex(row[column], row[column + 1]) for row in ac_rows]
        crossing, phase_margin = margin(frequency, loop)
        try:
            inp = op_rows[0][op_names.index(f"v(in{index})")]
            out = op_rows[0][op_names.index(f"v(o{index})")]
        except ValueError:
            raise BenchError(f"operating point of point {index} is missing") from None
        if abs(inp - level) > 1e-6:
            raise BenchError(f"point {index} sits at {inp} V, not {level} V")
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
        ac_names, ac_rows = read_table(folder / "buffer_ac.txt")
        op_names, op_rows = read_table(folder / "buffer_op.txt")
        figures = buffer_figures(ac_names, ac_rows, op_names, op_rows)
    except BenchError as error:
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
