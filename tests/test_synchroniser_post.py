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
# the clock buffer's delay ahead of the synchroniser input, and stop_out behind stop_p
CLOCK_DELAY = 60e-12
COPY_DELAY = 80e-12


def ramp(time, edges, rise=20e-12):
    """A 0/VDD square wave that changes level at each edge time, starting low."""
    level = np.zeros_like(time)
    for k, edge in enumerate(sorted(edges)):
        change = np.clip((time - edge) / rise + 0.5, 0.0, 1.0)
        level = level + (change if k % 2 == 0 else -change)
    return VDD * level


def stop_edges_source(refs):
    """Rising and falling edges of the reference square wave."""
    return [edge for rise in refs for edge in (rise, rise + 0.5e-9)]


def synthetic(hits, stop_delay=600e-12, start_delay=900e-12, boundary=280e-12, extra=None):
    """Cycles of 6 ns: reset at 0.5 ns for 0.9 ns, one hit, START, STOP on the chosen edge.

    A hit that waits less than the boundary for the next edge is stopped on the edge after.
    extra maps a cycle to changes: 'stops' (list of STOP times), 'no_start', 'early_stop',
    'no_copy' (no stop_out), 'copy_late' (stop_out later by that much).
    """
    extra = extra or {}
    cycles = len(hits)
    time = np.arange(0.0, 6e-9 * cycles + 2e-9, STEP)
    refs = np.arange(0.49e-9, time[-1], 1e-9)
    ref = sum(ramp(time, [edge, edge + 0.5e-9]) for edge in refs)
    rst_edges, hit_edges, start_edges, stop_edges, copy_edges = [], [], [], [], []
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
            if not change.get("no_copy"):
                shift = COPY_DELAY + change.get("copy_late", 0.0)
                copy_edges += [edge + shift, edge + 50e-12 + shift if n < len(stops) - 1 else cycle_end + shift]
    waves = {
        "vdd": np.full_like(time, VDD),
        "hit": ramp(time, hit_edges),
        "ref": ref,
        "rst": ramp(time, rst_edges),
        "start_p": ramp(time, start_edges),
        "stop_p": ramp(time, stop_edges),
        "ref_clk": ramp(time, [edge - CLOCK_DELAY for edge in stop_edges_source(refs)]),
        "stop_out": ramp(time, copy_edges),
    }
    sources = stop_edges_source(refs)
    for rail_p, rail_n in post.PAIRS:
        waves[rail_p] = ramp(time, sources)
        waves[rail_n] = VDD - ramp(time, sources)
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
    # stop_out follows its edge at the clock buffer input by the stop delay and both buffers
    assert result["stop_out_min_ps"] == pytest.approx(740, abs=1)
    assert result["stop_out_max_ps"] == pytest.approx(740, abs=1)


def test_stop_delay_longer_than_a_period():
    result = figures(*synthetic(WAITS, stop_delay=1150e-12, start_delay=1400e-12))
    assert result["decision_boundary_ps"] == pytest.approx(280, abs=1)
    assert result["path_offset_ps"] == pytest.approx(-250, abs=1)
    assert result["stop_delay_ps"] == pytest.approx(1150, abs=1)
    assert result["stop_out_max_ps"] == pytest.approx(1290, abs=1)


def test_offset_sign_follows_the_paths():
    result = figures(*synthetic(WAITS, stop_delay=900e-12, start_delay=600e-12))
    assert result["path_offset_ps"] == pytest.approx(300, abs=1)


def test_spread_catches_one_late_stop_in_either_order():
    for late in (0, 5):
        stops = {late: {"stops": [1e-9 + 6e-9 * late + 3.49e-9 + (1e-9 if WAITS[late] < 280e-12 else 0) + 620e-12]}}
        result = figures(*synthetic(WAITS, extra=stops))
        assert result["path_offset_spread_ps"] == pytest.approx(20, abs=1)


def test_stop_out_range_catches_one_late_copy_in_either_order():
    for late in (0, 5):
        result = figures(*synthetic(WAITS, extra={late: {"copy_late": 30e-12}}))
        assert result["stop_out_min_ps"] == pytest.approx(740, abs=1)
        assert result["stop_out_max_ps"] == pytest.approx(770, abs=1)


def test_stop_without_stop_out_is_counted():
    result = figures(*synthetic(WAITS, extra={6: {"no_copy": True}}))
    assert result["boundary_double_or_none"] == 1


def skewed(pair, rising_ps, falling_ps):
    """Synthetic waves with the n rail of one pair late on the p rail's rising and falling edges."""
    time, waves = synthetic(WAITS[:3])
    refs = np.arange(0.49e-9, time[-1], 1e-9)
    edges = [edge + (rising_ps if k % 2 == 0 else falling_ps) * 1e-12
             for k, edge in enumerate(stop_edges_source(refs))]
    waves[post.PAIRS[pair][1]] = VDD - ramp(time, edges)
    return time, waves


def test_clock_skew_is_the_worst_pair_and_edge_in_either_order():
    assert post.clock_skew(*synthetic(WAITS[:3])) == pytest.approx(0, abs=1e-13)
    for pair in (0, 1):
        assert post.clock_skew(*skewed(pair, 3, -5)) * 1e12 == pytest.approx(5, abs=0.2)
        assert post.clock_skew(*skewed(pair, 7, 2)) * 1e12 == pytest.approx(7, abs=0.2)


def test_clock_pair_that_does_not_switch_fails():
    time, waves = synthetic(WAITS[:3])
    waves["ref_f_n"] = np.zeros_like(time)
    with pytest.raises(post.WaveError):
        post.clock_skew(time, waves)


def test_double_and_missing_stop_are_counted():
    base = 1e-9 + 6e-9 * 3 + 3.49e-9
    extra = {3: {"stops": [base + 600e-12, base + 700e-12]}, 4: {"stops": []}}
    result = figures(*synthetic(WAITS, extra=extra))
    assert result["boundary_double_or_none"] == 2


def test_reset_leaving_stop_without_start():
    result = figures(*synthetic(WAITS, extra={2: {"early_stop": True}}))
    assert result["reset_stop_without_start"] == 1


def test_one_sided_sweep_fails():
    with pytest.raises(post.WaveError):
        figures(*synthetic([500e-12, 600e-12, 700e-12]))


def write_table(path, time, waves):
    """wrdata layout: time repeated before each vector."""
    columns = []
    for name in post.COLUMNS:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns))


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
    assert "clock_skew_ps = 0" in done.stdout


def test_script_fails_on_missing_file(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_fails_on_garbled_file(tmp_path):
    (tmp_path / "synchroniser.txt").write_text("0 1.2 0 0 0 0 0 x 0 0 0 0\n")
    done = run_script(tmp_path)
    assert done.returncode != 0


def test_script_fails_on_missing_column(tmp_path):
    time, waves = synthetic(WAITS[:3])
    rows = np.column_stack([column for name in post.COLUMNS[:-1] for column in (time[::10], waves[name][::10])])
    np.savetxt(tmp_path / "synchroniser.txt", rows)
    assert run_script(tmp_path).returncode != 0


def test_empty_file_fails(tmp_path):
    (tmp_path / "synchroniser.txt").write_text("")
    with pytest.raises(post.WaveError):
        post.read_waveforms(tmp_path / "synchroniser.txt")
