import struct
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from waves import WaveError, crossings, first_after, read, read_raw, value_at  # noqa: E402


def ramp(t0, rise, high=1.2, start=0.0, stop=2e-9, step=10e-12):
    times = [k * step for k in range(int(round((stop - start) / step)) + 1)]
    values = [min(high, max(0.0, (t - t0) / rise * high)) for t in times]
    return times, values


def test_rising_crossing_is_interpolated():
    times, values = ramp(1e-9, 100e-12)
    assert crossings(times, values, 0.6) == pytest.approx([1.05e-9], abs=1e-15)


def test_falling_edge_is_not_a_rising_one():
    times, values = ramp(1e-9, 100e-12)
    falling = [1.2 - value for value in values]
    assert crossings(times, falling, 0.6) == []
    assert crossings(times, falling, 0.6, rising=False) == pytest.approx([1.05e-9], abs=1e-15)


def test_first_after_and_value_at():
    assert first_after([1.0, 2.0, 3.0], 2.0) == 3.0
    assert first_after([1.0], 2.0) is None
    assert value_at([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)
    with pytest.raises(WaveError):
        value_at([0.0, 1.0], [0.0, 2.0], 2.0)


def test_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    waves = read(path, ["a", "b"])
    assert waves["b"] == ([0.0, 1e-9], [0.2, 0.4])


@pytest.mark.parametrize("text", ["", "0 0.1 0\n1 2 1\n", "0 x 0 1\n1 2 1 2\n", "1 0 1 0\n0 1 0 1\n", "0 nan 0 1\n1 1 1 1\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(WaveError):
        read(path, ["a", "b"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError):
        read(tmp_path / "none.txt", ["a"])
    with pytest.raises(WaveError):
        read_raw(tmp_path / "none.raw")


def raw_file(path, names, rows, points=None, cut=0):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(names)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_raw_round_trip(tmp_path):
    path = tmp_path / "r.raw"
    raw_file(path, ["time", "v(a)"], [(0.0, 1.0), (1e-9, 2.0), (2e-9, 3.0)])
    waves = read_raw(path)
    assert waves["time"] == [0.0, 1e-9, 2e-9]
    assert waves["v(a)"] == [1.0, 2.0, 3.0]


def test_cut_raw_fails(tmp_path):
    path = tmp_path / "r.raw"
    raw_file(path, ["time", "v(a)"], [(0.0, 1.0), (1e-9, 2.0)], cut=4)
    with pytest.raises(WaveError):
        read_raw(path)


def test_raw_with_wrong_count_fails(tmp_path):
    path = tmp_path / "r.raw"
    raw_file(path, ["time", "v(a)"], [(0.0, 1.0), (1e-9, 2.0)], points=5)
    with pytest.raises(WaveError):
        read_raw(path)


def test_table_by_column_name(tmp_path):
    from waves import read_table

    path = tmp_path / "table.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    table = read_table(path, ("time", "v(a)", "v(b)"))
    assert list(table["v(b)"]) == [2, 4, 6]
    assert list(table["v(a)"]) == [1, 3, 5]


def test_table_with_other_columns_or_garbage_fails(tmp_path):
    from waves import read_table

    path = tmp_path / "table.txt"
    path.write_text("time v(b) v(a)\n0 1 2\n1e-9 3 4\n")
    with pytest.raises(WaveError, match="columns"):
        read_table(path, ("time", "v(a)", "v(b)"))
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 x 4\n")
    with pytest.raises(WaveError, match="garbled"):
        read_table(path, ("time", "v(a)", "v(b)"))
    path.write_text("time v(a) v(b)\n0 1 2\n0 3 4\n")
    with pytest.raises(WaveError, match="does not rise"):
        read_table(path, ("time", "v(a)", "v(b)"))
    with pytest.raises(WaveError, match="missing"):
        read_table(tmp_path / "none.txt", ("time",))
