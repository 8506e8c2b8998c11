import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import delay_cell_post  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 1.2
STEP = 5e-12
RAMP = 40e-12
END = 16e-9
TRAIN_START = 1.2e-9
TRAIN_EDGES = 12
LINE_EDGE = 11.2e-9
FALL_DELAY = 140e-12


def rail(time, events):
    """A rail that steps between 0 and VDD through a 40 ps ramp centred on each event."""
    points = [(0.0, 0.0)]
    for when, high in sorted(events):
        points += [(when - RAMP / 2, points[-1][1]), (when + RAMP / 2, VDD if high else 0.0)]
    return np.interp(time, *zip(*points))


def train(starts, delays, period=1e-9):
    """Rising and falling events into and out of four cells; falls take FALL_DELAY a cell."""
    into, out = [], []
    for start, delay in zip(starts, delays):
        into += [(start, True), (start + period / 2, False)]
        if delay is not None:
            out += [(start + 4 * delay, True), (start + period / 2 + 4 * FALL_DELAY, False)]
    return into, out


def write(path, columns):
    time = columns[0]
    data = np.column_stack([value for column in columns[1:] for value in (time, column)])
    np.savetxt(path, data, fmt="%.9e")


def point_file(path, vctrl, steady, first, drift=0.0, lost=0):
    """One bench point: a train settling to `steady` a cell and one line edge of `first` a cell."""
    time = np.arange(0.0, END, STEP)
    starts = [TRAIN_START + k * 1e-9 for k in range(TRAIN_EDGES)]
    delays = [steady + drift * (TRAIN_EDGES - k) + (3e-12 if k < 3 else 0.0) for k in range(TRAIN_EDGES)]
    for k in range(lost):
        delays[-1 - k] = None
    replica_in, replica_out = train(starts, delays)
    write(path, [time, np.full_like(time, VDD), np.full_like(time, vctrl),
                 rail(time, replica_in), rail(time, replica_out),
                 rail(time, [(LINE_EDGE, True)]), rail(time, [(LINE_EDGE + 4 * first, True)])])


def slope_file(path, vctrl, steady):
    time = np.arange(0.0, 9e-9, STEP)
    starts = [TRAIN_START + k * 1e-9 for k in range(7)]
    replica_in, replica_out = train(starts, [steady] * len(starts))
    write(path, [time, np.full_like(time, VDD), np.full_like(time, vctrl),
                 rail(time, replica_in), rail(time, replica_out)])


def run_folder(folder, points, slope_at=0.50, slope_delays=(126.5e-12, 123.5e-12)):
    """points: (steady, first) a cell for each vctrl of the bench, in order."""
    for index, (vctrl, (steady, first)) in enumerate(zip(delay_cell_post.VCTRL, points)):
        point_file(folder / f"delay_cell_{index}", vctrl, steady, first)
    slope_file(folder / "delay_cell_low", slope_at - 0.002, slope_delays[0])
    slope_file(folder / "delay_cell_high", slope_at + 0.002, slope_delays[1])


TYPICAL = [(174e-12, 196e-12), (125e-12, 125.8e-12), (95e-12, 94.7e-12),
           (79e-12, 78.9e-12), (70e-12, 70e-12), (64e-12, 64e-12)]


def test_known_delays_and_first_edge_error(tmp_path):
    run_folder(tmp_path, TYPICAL)
    values = delay_cell_post.figures(tmp_path)
    assert values["delay_ps_at_0p50"] == pytest.approx(125.0, abs=0.01)
    assert values["first_edge_ps_at_0p50"] == pytest.approx(125.8, abs=0.01)
    assert values["delay_ps_at_0p45"] == pytest.approx(174.0, abs=0.01)
    assert values["delay_ps_at_0p70"] == pytest.approx(64.0, abs=0.01)
    # 0.45 V lies outside the lock region, so its 22 ps does not count
    assert values["first_edge_error_ps"] == pytest.approx(0.8, abs=0.01)
    assert values["first_edge_error_pct"] == pytest.approx(0.64, abs=0.01)
    assert values["slope_ps_per_mv"] == pytest.approx(-0.75, abs=0.005)


def test_worst_point_is_picked_in_either_order(tmp_path):
    faster_first = list(TYPICAL)
    faster_first[1] = (125e-12, 125.3e-12)
    faster_first[2] = (95e-12, 94.4e-12)
    run_folder(tmp_path, faster_first)
    values = delay_cell_post.figures(tmp_path)
    assert values["first_edge_error_ps"] == pytest.approx(0.6, abs=0.01)
    assert values["first_edge_error_pct"] == pytest.approx(0.6 / 95 * 100, abs=0.01)

    slower_first = list(TYPICAL)
    slower_first[1] = (125e-12, 124.4e-12)
    slower_first[2] = (95e-12, 95.3e-12)
    run_folder(tmp_path, slower_first)
    values = delay_cell_post.figures(tmp_path)
    assert values["first_edge_error_ps"] == pytest.approx(0.6, abs=0.01)
    assert values["first_edge_error_pct"] == pytest.approx(0.48, abs=0.01)


def test_largest_share_can_come_from_another_point():
    points = [{"vctrl": 0.50, "steady": 150e-12, "first": 151.0e-12},
              {"vctrl": 0.55, "steady": 90e-12, "first": 90.8e-12}]
    values = delay_cell_post.summary(points, (0.498, 152e-12), (0.502, 148e-12))
    assert values["first_edge_error_ps"] == pytest.approx(1.0, abs=1e-6)
    assert values["first_edge_error_pct"] == pytest.approx(0.8 / 90 * 100, abs=1e-6)
    assert values["slope_ps_per_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_slope_is_taken_at_the_point_nearest_125_ps(tmp_path):
    points = list(TYPICAL)
    points[1] = (140e-12, 140e-12)
    points[2] = (118e-12, 118e-12)
    run_folder(tmp_path, points, slope_at=0.55)
    assert delay_cell_post.figures(tmp_path)["slope_ps_per_mv"] == pytest.approx(-0.75, abs=0.005)
    run_folder(tmp_path, points, slope_at=0.50)
    with pytest.raises(WaveError, match="nearest 125 ps"):
        delay_cell_post.figures(tmp_path)


def test_slow_point_without_a_train_has_no_steady_delay(tmp_path):
    run_folder(tmp_path, TYPICAL)
    point_file(tmp_path / "delay_cell_0", 0.45, 174e-12, 660e-12, lost=TRAIN_EDGES)
    values = delay_cell_post.figures(tmp_path)
    assert "delay_ps_at_0p45" not in values
    assert values["first_edge_ps_at_0p45"] == pytest.approx(660, abs=0.01)


def test_lost_train_edge_in_the_lock_region_fails(tmp_path):
    run_folder(tmp_path, TYPICAL)
    point_file(tmp_path / "delay_cell_1", 0.50, 125e-12, 125.8e-12, lost=1)
    with pytest.raises(WaveError, match="came out"):
        delay_cell_post.figures(tmp_path)


def test_unsettled_train_fails(tmp_path):
    run_folder(tmp_path, TYPICAL)
    point_file(tmp_path / "delay_cell_1", 0.50, 125e-12, 125.8e-12, drift=0.2e-12)
    with pytest.raises(WaveError, match="not settled"):
        delay_cell_post.figures(tmp_path)


def test_no_point_in_the_lock_region_fails(tmp_path):
    run_folder(tmp_path, [(200e-12, 200e-12), (170e-12, 170e-12), (165e-12, 165e-12),
                          (78e-12, 78e-12), (70e-12, 70e-12), (64e-12, 64e-12)])
    with pytest.raises(WaveError, match="between 80 and 160 ps"):
        delay_cell_post.figures(tmp_path)


def test_wrong_vctrl_fails(tmp_path):
    run_folder(tmp_path, TYPICAL)
    point_file(tmp_path / "delay_cell_2", 0.60, 95e-12, 95e-12)
    with pytest.raises(WaveError, match="expected"):
        delay_cell_post.figures(tmp_path)


def test_missing_file_fails(tmp_path):
    run_folder(tmp_path, TYPICAL)
    (tmp_path / "delay_cell_3").unlink()
    with pytest.raises(WaveError, match="missing"):
        delay_cell_post.figures(tmp_path)


def test_garbled_and_empty_files_fail(tmp_path):
    run_folder(tmp_path, TYPICAL)
    path = tmp_path / "delay_cell_1"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + ["1.0e-09 x"] + lines[11:]) + "\n")
    with pytest.raises(WaveError, match="columns"):
        delay_cell_post.figures(tmp_path)
    words = lines[10].split()
    words[3] = "nan"
    path.write_text("\n".join(lines[:10] + [" ".join(words)] + lines[11:]) + "\n")
    with pytest.raises(WaveError, match="nan"):
        delay_cell_post.figures(tmp_path)
    path.write_text("")
    with pytest.raises(WaveError, match="no waveform"):
        delay_cell_post.figures(tmp_path)


def test_post_script_exits_nonzero_without_output(tmp_path):
    script = ROOT / "benches" / "delay_cell_post.py"
    done = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_post_script_prints_figures(tmp_path):
    run_folder(tmp_path, TYPICAL)
    script = ROOT / "benches" / "delay_cell_post.py"
    done = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "first_edge_error_ps = 0.800" in done.stdout.splitlines()
