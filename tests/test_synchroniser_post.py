import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import synchroniser_post as post  # noqa: E402

VDD = 1.2
STEP = 1e-12


def ramp(time, edges, rise=20e-12):
    """A 0/VDD square wave that changes level at each edge time, starting low."""
    level = np.zeros_like(time)
    for k, edge in enumerate(sorted(edges)):
        change = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        level = level + (change if k % 2 == 0 else -change)
    return VDD * level


def synthetic(hits, stop_delay=600e-12, start_delay=900e-12, boundary=280e-12, extra=None):
    """Cycles of 6 ns: reset at 0.5 ns for 0.9 ns, one hit, START, STOP on the chosen edge.

    A hit that waits less than the boundary for the next edge is stopped on the edge after.
    extra maps a cycle to changes: 'stops' (list of STOP times), 'no_start', 'early_stop'.
    """
    extra = extra or {}
    cycles = len(hits)
    time = np.arange(0.0, 6e-9 * cycles + 2e-9, STEP)
    refs = np.arange(0.49e-9, time[-1], 1e-9)
    ref = sum(ramp(time, [edge, edge + 0.5e-9]) for edge in refs)
    rst_edges, hit_edges, start_edges, stop_edges = [], [], [], []
    for k, wait in enumerate(hits):
        begin = 1e-9 + 6e-9 * k
        rst_edges += [begin + 0.5e-9, begin + 1.4e-9]
        first = begin + 3.49e-9
        hit = first - wait
        hit_edges += [hit, begin + 5.5e-9]
        chosen = first if wait >= boundary else first + 1e-9
        change = extra.get(k, {})
        starts = [] if change.get("no_start") else [hit + start_delay]
        stops = change.get("stops", [chosen + stop_delay])
        if change.get("early_stop"):
            stops = [begin + 1.6e-9] + stops
        cycle_end = begin + 6e-9 + 0.5e-9
        for edge in starts:
            start_edges += [edge, cycle_end]
        for n, edge in enumerate(stops):
            stop_edges += [edge, edge + 50e-12 if n < len(stops) - 1 else cycle_end]
    waves = {
        "vdd": np.full_like(time, VDD),
        "hit": ramp(time, hit_edges),
        "ref": ref,
        "rst": ramp(time, rst_edges),
        "start_p": ramp(time, start_edges),
        "stop_p": ramp(time, stop_edges),
    }
    return time, waves


def figures(time, waves):
    records = post.hit_records(time, waves)
    result = post.decision_figures(records)
    result["reset_stop_without_start"] = post.reset_violations(records)
    return result


WAITS = [100e-12, 250e-12, 270e-12, 290e-12, 310e-12, 600e-12, 900e-12]


def test_known_boundary_offset_and_range():
    result = figures(*synthetic(WAITS))
    assert result["decision_boundary_ps"] == pytest.approx(280, abs=1)
    # offset is stop delay minus start delay
    assert result["path_offset_ps"] == pytest.approx(-300, abs=1)
    assert result["path_offset_spread_ps"] < 1
    # shortest interval: 290 ps wait less 300 ps is negative, so the kept hit at 290 gives -10;
    # the longest: the hit at 270 ps moved to the next edge, 1270 - 300
    assert result["interval_min_ps"] == pytest.approx(-10, abs=1)
    assert result["interval_max_ps"] == pytest.approx(970, abs=1)
    assert result["boundary_double_or_none"] == 0
    assert result["reset_stop_without_start"] == 0


def test_stop_delay_longer_than_a_period():
    result = figures(*synthetic(WAITS, stop_delay=1150e-12, start_delay=1400e-12))
    assert result["decision_boundary_ps"] == pytest.approx(280, abs=1)
    assert result["path_offset_ps"] == pytest.approx(-250, abs=1)
    assert result["stop_delay_ps"] == pytest.approx(1150, abs=1)


def test_offset_sign_follows_the_paths():
    result = figures(*synthetic(WAITS, stop_delay=900e-12, start_delay=600e-12))
    assert result["path_offset_ps"] == pytest.approx(300, abs=1)


def test_spread_catches_one_late_stop_in_either_order():
    for late in (0, 5):
        stops = {late: {"stops": [1e-9 + 6e-9 * late + 3.49e-9 + (1e-9 if WAITS[late] < 280e-12 else 0) + 620e-12]}}
        result = figures(*synthetic(WAITS, extra=stops))
        assert result["path_offset_spread_ps"] == pytest.approx(20, abs=1)


def test_double_and_missing_stop_are_counted():
    base = 1e-9 + 6e-9 * 3 + 3.49e-9
    extra = {3: {"stops": [base + 600e-12, base + 700e-12]}, 4: {"stops": []}}
    result = figures(*synthetic(WAITS, extra=extra))
    assert result["boundary_double_or_none"] == 2


def test_reset_leaving_stop_without_start():
    result = figures(*synthetic(WAITS, extra={2: {"early_stop": True}}))
    assert result["reset_stop_without_start"] == 1


def test_one_sided_sweep_fails():
    with pytest.raises(post.WaveformError):
        figures(*synthetic([500e-12, 600e-12, 700e-12]))


def write_table(path, time, waves):
    header = "time " + " ".join(f"v({name})" for name in post.COLUMNS)
    rows = np.column_stack([time] + [waves[name] for name in post.COLUMNS])
    np.savetxt(path, rows, header=header, comments="")


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "synchroniser_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    time, waves = synthetic(WAITS)
    keep = slice(None, None, 5)
    write_table(tmp_path / "synchroniser.txt", time[keep], {k: v[keep] for k, v in waves.items()})
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "decision_boundary_ps = 28" in done.stdout
    assert "reset_stop_without_start = 0" in done.stdout


def test_script_fails_on_missing_file(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_fails_on_garbled_file(tmp_path):
    (tmp_path / "synchroniser.txt").write_text("time v(vdd) v(hit) v(ref) v(rst) v(start_p) v(stop_p)\n1 2 x\n")
    done = run_script(tmp_path)
    assert done.returncode != 0


def test_script_fails_on_wrong_columns(tmp_path):
    time, waves = synthetic(WAITS[:3])
    write_table(tmp_path / "synchroniser.txt", time[::10], {k: v[::10] for k, v in waves.items()})
    text = (tmp_path / "synchroniser.txt").read_text().replace("v(stop_p)", "v(stop_n)")
    (tmp_path / "synchroniser.txt").write_text(text)
    assert run_script(tmp_path).returncode != 0


def test_empty_file_fails(tmp_path):
    (tmp_path / "synchroniser.txt").write_text("")
    with pytest.raises(post.WaveformError):
        post.read_waveforms(tmp_path / "synchroniser.txt")
