import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import gmid  # noqa: E402
import spice  # noqa: E402

VT = 0.1
K = 2e-4
LAMBDA = 0.2


def square_law(vgs, vds):
    overdrive = max(vgs - VT, 1e-3)
    return K * overdrive ** 2 * (1 + LAMBDA * vds)


def write_sweep(path, kind, grid=None, current=square_law, lengths=gmid.LENGTHS):
    grid = gmid.fine_grid() if grid is None else grid
    names = [gmid.vector(kind, length, drain) for length in lengths for drain in gmid.DRAIN]
    sign = -1 if kind == "nmos" else 1
    lines = [" ".join(["v-sweep"] + names)]
    for vgs in grid:
        fields = [f"{vgs:.10e}"]
        for length in lengths:
            for vds in gmid.DRAIN.values():
                fields.append(f"{sign * current(vgs, vds):.10e}")
        lines.append(" ".join(fields))
    Path(path).write_text("\n".join(lines) + "\n")


def table_row(rows, vgs):
    return next(row for row in rows if abs(row[0] - vgs) < 1e-9)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_square_law_gm_id_and_gds(tmp_path, kind):
    path = tmp_path / "sweep.txt"
    write_sweep(path, kind)
    vgs, sweep = gmid.read_sweep(path, kind)
    currents = sweep[0.13]
    rows = gmid.derive(vgs, currents["mid"], currents["low"], currents["high"])
    assert len(rows) == 41
    for point in (0.6, 0.85, 1.2):
        row = table_row(rows, point)
        assert row[1] == pytest.approx(square_law(point, gmid.VDS) * 1e6, rel=1e-6)
        assert row[2] == pytest.approx(2 / (point - VT), rel=2e-3)
        assert row[3] == pytest.approx(K * (point - VT) ** 2 * LAMBDA * 1e6, rel=1e-6)
        assert row[4] == pytest.approx(point - VT, rel=2e-3)


def test_exponential_gm_id():
    slope = 1 / (1.4 * 0.02585)
    vgs = gmid.fine_grid()
    current = [1e-9 * math.exp(slope * v) for v in vgs]
    rows = gmid.derive(vgs, current, current, current)
    assert all(row[2] == pytest.approx(slope, rel=1e-9) for row in rows)
    assert all(row[3] == 0 for row in rows)


def test_wrong_order_of_drain_sweeps_gives_negative_gds():
    vgs = gmid.fine_grid()
    low = [square_law(v, gmid.VDS - gmid.DVDS) for v in vgs]
    high = [square_law(v, gmid.VDS + gmid.DVDS) for v in vgs]
    mid = [square_law(v, gmid.VDS) for v in vgs]
    assert table_row(gmid.derive(vgs, mid, low, high), 0.8)[3] > 0
    assert table_row(gmid.derive(vgs, mid, high, low), 0.8)[3] < 0


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "nmos", grid=gmid.fine_grid()[:100])
    with pytest.raises(gmid.SweepError, match="gate points"):
        gmid.read_sweep(path, "nmos")


def test_empty_and_missing_sweep_fail(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(gmid.SweepError):
        gmid.read_sweep(path, "nmos")
    with pytest.raises(gmid.SweepError, match="missing"):
        gmid.read_sweep(tmp_path / "none.txt", "nmos")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "nmos")
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SweepError, match="not numeric"):
        gmid.read_sweep(path, "nmos")

    lines[50] = " ".join(lines[50].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SweepError, match="fields"):
        gmid.read_sweep(path, "nmos")


def test_missing_length_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_sweep(path, "nmos", lengths=gmid.LENGTHS[:-1])
    with pytest.raises(gmid.SweepError, match="lacks"):
        gmid.read_sweep(path, "nmos")


def test_zero_current_fails():
    vgs = gmid.fine_grid()
    current = [0.0] * len(vgs)
    with pytest.raises(gmid.SweepError, match="non-positive"):
        gmid.derive(vgs, current, current, current)


def test_flat_current_fails():
    vgs = gmid.fine_grid()
    current = [1e-6] * len(vgs)
    with pytest.raises(gmid.SweepError, match="does not rise"):
        gmid.derive(vgs, current, current, current)


def test_simulator_failure_exits_nonzero(monkeypatch, tmp_path):
    def broken(deck, folder, name="run", minutes=30):
        raise spice.SpiceError("timestep too small")

    monkeypatch.setattr(gmid.spice, "run", broken)
    monkeypatch.setattr(gmid, "FOLDER", tmp_path)
    monkeypatch.setattr(gmid, "ROOT", tmp_path)
    assert gmid.main() == 1


def test_sweep_that_writes_nothing_exits_nonzero(monkeypatch, tmp_path):
    monkeypatch.setattr(gmid.spice, "run", lambda deck, folder, name="run", minutes=30: "")
    monkeypatch.setattr(gmid, "FOLDER", tmp_path)
    monkeypatch.setattr(gmid, "ROOT", tmp_path)
    assert gmid.main() == 1
