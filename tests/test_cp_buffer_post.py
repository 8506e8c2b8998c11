import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cp_buffer_post as post  # noqa: E402
from waves import WaveError, read  # noqa: E402


def single_pole(gain, pole, second=None):
    frequencies = [10 ** (3 + k / 40) for k in range(8 * 40 + 1)]
    values = []
    for f in frequencies:
        value = gain / (1 + 1j * f / pole)
        if second:
            value /= 1 + 1j * f / second
        values.append(value)
    return frequencies, values


def write_bench(folder, loops, inputs=(0.35, 0.55, 0.75), outputs=(0.351, 0.548, 0.745)):
    frequencies = loops[0][0]
    lines = []
    for index, f in enumerate(frequencies):
        row = []
        for _, values in loops:
            row += [f, values[index].real, f, values[index].imag]
        lines.append(" ".join(f"{x:.10e}" for x in row))
    (folder / "buffer_ac.txt").write_text("\n".join(lines) + "\n")
    levels = [x for pair in zip(inputs, outputs) for x in pair]
    lines = [" ".join(f"{sweep} {x}" for x in levels) for sweep in (0.0, 1e-3)]
    (folder / "buffer_op.txt").write_text("\n".join(lines) + "\n")


def figures(folder):
    return post.buffer_figures(read(folder / "buffer_ac.txt", post.LOOPS), read(folder / "buffer_op.txt", post.LEVELS))


def test_single_pole_margin_and_crossing():
    frequencies, values = single_pole(100, 1e6)
    crossing, margin = post.margin(frequencies, values)
    assert crossing == pytest.approx(1e8, rel=0.01)
    assert margin == pytest.approx(90.6, abs=0.5)


def test_two_pole_margin():
    frequencies, values = single_pole(1000, 1e5, 1e8)
    crossing, margin = post.margin(frequencies, values)
    expected = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 1e8))
    assert margin == pytest.approx(expected, abs=0.5)
    assert 45 < margin < 60


def test_worst_point_in_either_order(tmp_path):
    good = single_pole(100, 1e6)
    poor = single_pole(1000, 1e5, 1e8)
    for order in ((good, poor, good), (poor, good, good), (good, good, poor)):
        write_bench(tmp_path, order)
        found = figures(tmp_path)
        assert found["phase_margin_deg"] < 60
        assert found["unity_gain_mhz"] == pytest.approx(
            post.margin(*poor)[0] / 1e6, rel=1e-6)


def test_offset_is_worst_absolute(tmp_path):
    loop = single_pole(100, 1e6)
    write_bench(tmp_path, (loop, loop, loop), outputs=(0.352, 0.547, 0.7435))
    assert figures(tmp_path)["offset_mv"] == pytest.approx(6.5, abs=1e-6)


def test_loop_that_never_crosses_fails():
    frequencies, values = single_pole(100, 1e12)
    with pytest.raises(WaveError):
        post.margin(frequencies, values)


def test_missing_and_garbled_input_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    loop = single_pole(100, 1e6)
    write_bench(tmp_path, (loop, loop, loop))
    assert post.main() == 0
    text = (tmp_path / "buffer_ac.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "buffer_ac.txt").write_text("\n".join(text) + "\n")
    assert post.main() == 1
    write_bench(tmp_path, (loop, loop, loop))
    (tmp_path / "buffer_op.txt").write_text("")
    assert post.main() == 1
