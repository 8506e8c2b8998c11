import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump_post as post  # noqa: E402
from waves import WaveError  # noqa: E402

SWEEP = [round(0.1 + 0.01 * k, 2) for k in range(111)]


def pump_currents(up_scale=1.0, down_scale=1.0):
    up, down = [], []
    for v in SWEEP:
        up.append(20e-6 * up_scale * (1.0 if v <= 0.85 else max(0.0, 1 - (v - 0.85) * 2)))
        down.append(20e-6 * down_scale * (1.0 if v >= 0.25 else max(0.0, 1 - (0.25 - v) * 2)))
    return up, down


def test_currents_and_window():
    up, down = pump_currents(1.02, 1.0)
    figures = post.currents(SWEEP, up, down)
    assert figures["pump_up_ua"] == pytest.approx(20.4)
    assert figures["pump_down_ua"] == pytest.approx(20.0)
    assert figures["pump_mismatch_pct"] == pytest.approx(200 * 0.4 / 40.4)
    assert figures["window_low_v"] == pytest.approx(0.24)
    assert figures["window_high_v"] == pytest.approx(0.88)


def test_mismatch_worst_in_either_order():
    for point, sign in ((0.35, 1), (0.75, -1)):
        up, down = pump_currents()
        k = SWEEP.index(point)
        if sign > 0:
            up[k] *= 1.04
        else:
            down[k] *= 1.04
        assert post.currents(SWEEP, up, down)["pump_mismatch_pct"] == pytest.approx(200 * 0.04 / 2.04)


def test_swapped_sign_fails():
    up, down = pump_currents()
    with pytest.raises(WaveError):
        post.currents(SWEEP, [-x for x in up], down)


def pulse(time, rise, fall, edge=40e-12, high=1.2):
    values = []
    for t in time:
        level = 0.0
        for start, stop in zip(rise, fall):
            if start <= t < stop:
                level = min(1.0, (t - start) / edge)
            elif stop <= t < stop + edge:
                level = max(level, 1 - (t - stop) / edge)
        values.append(high * level)
    return values


def timing_waves(leak=None, overlap=80e-12):
    time = [k * 1e-12 for k in range(10001)]
    edges = [0.5e-9 + k * 1e-9 for k in range(10)]
    ref = pulse(time, edges, [e + 0.5e-9 for e in edges])
    rst_n = [0.0 if t < 2.2e-9 else 1.2 for t in time]
    rise = [e + 80e-12 for e in edges[3:]]
    up_rise, down_rise = list(rise), list(rise)
    if leak == "up":
        up_rise = [edges[2] + 80e-12] + up_rise
    if leak == "dn":
        down_rise = [edges[2] + 80e-12] + down_rise
    up = pulse(time, up_rise, [r + overlap for r in up_rise])
    down = pulse(time, down_rise, [r + overlap for r in down_rise])
    return time, ref, ref, rst_n, up, down


def test_reset_pulse_and_mask():
    found, edges = post.timing(*timing_waves(overlap=80e-12), 1.2)
    assert found["reset_pulse_ps"] == pytest.approx(80, abs=0.5)
    assert found["start_mask_ok"] == 1
    found, _ = post.timing(*timing_waves(overlap=160e-12), 1.2)
    assert found["reset_pulse_ps"] == pytest.approx(160, abs=0.5)


def test_mask_leak_is_caught():
    for leak in ("up", "dn"):
        found, _ = post.timing(*timing_waves(leak=leak), 1.2)
        assert found["start_mask_ok"] == 0


def test_no_release_fails():
    time, ref, dly, rst_n, up, down = timing_waves()
    with pytest.raises(WaveError):
        post.timing(time, ref, dly, [0.0] * len(time), up, down, 1.2)


def test_offset_sign_and_scale():
    time = [k * 1e-12 for k in range(30001)]
    edges = [0.5e-9 + k * 1e-9 for k in range(30)]
    current = [20e-6 if (t % 1e-9) < 10e-12 else 0.0 for t in time]
    assert post.offset(time, current, edges, 20e-6) == pytest.approx(10, abs=0.6)
    assert post.offset(time, [-x for x in current], edges, 20e-6) == pytest.approx(-10, abs=0.6)
    assert post.offset(time, current, edges, 40e-6) == pytest.approx(5, abs=0.3)


def test_offset_leaves_out_the_settling_cycles():
    time = [k * 1e-12 for k in range(30001)]
    edges = [0.5e-9 + k * 1e-9 for k in range(30)]
    current = [1e-3 if t < edges[post.SETTLE_CYCLES] else 0.0 for t in time]
    assert post.offset(time, current, edges, 20e-6) == pytest.approx(0, abs=1e-9)
    with pytest.raises(WaveError):
        post.offset(time, current, edges[:5], 20e-6)


LAG = 0.6e-9


def release_waves(release, order="right"):
    """ref edges at 0.5 ns + k ns, dly 0.6 ns behind; pulses for a right or a wrong first comparison."""
    time = [k * 2e-12 for k in range(4001)]
    ref_edges = [0.5e-9 + k * 1e-9 for k in range(8)]
    dly_edges = [e + LAG for e in ref_edges]
    ref = pulse(time, ref_edges, [e + 0.5e-9 for e in ref_edges])
    dly = pulse(time, dly_edges, [e + 0.5e-9 for e in dly_edges])
    rst_n = [0.0 if t < release else 1.2 for t in time]
    first = next(e for e in ref_edges if e > release)
    taken = first + LAG
    if order == "early":
        taken = max(e for e in dly_edges if e < first and e > release)
    down_at = taken + 50e-12
    up_at = next(e for e in ref_edges if e > taken) + 50e-12
    if order == "early":
        up_at = first + 1e-9 + 50e-12
    if order == "up_first":
        down_at, up_at = first + LAG + 50e-12, first + 50e-12
    up = pulse(time, [up_at], [up_at + 80e-12]) if order != "no_up" else [0.0] * len(time)
    down = pulse(time, [down_at], [max(down_at, up_at) + 80e-12])
    return time, ref, dly, rst_n, up, down


def test_right_first_comparison_passes():
    for release in (1.05e-9, 1.3e-9, 1.6e-9, 1.95e-9):
        assert post.first_comparison_ok(*release_waves(release), 1.2)


def test_wrong_first_comparisons_fail():
    assert not post.first_comparison_ok(*release_waves(1.3e-9, "up_first"), 1.2)
    assert not post.first_comparison_ok(*release_waves(1.05e-9, "early"), 1.2)
    assert not post.first_comparison_ok(*release_waves(1.3e-9, "no_up"), 1.2)


def test_release_failures_counts_in_either_order():
    good = release_waves(1.3e-9)
    bad = release_waves(1.3e-9, "up_first")
    time, ref, dly = good[:3]
    right, wrong = good[3:], bad[3:]
    assert post.release_failures(time, ref, dly, [right, wrong, right], 1.2) == 1
    assert post.release_failures(time, ref, dly, [wrong, right, wrong], 1.2) == 2
    with pytest.raises(WaveError):
        post.release_failures(time, ref, dly, [], 1.2)


def test_ceiling_must_hold():
    assert post.ceiling([0, 1e-8], [0.9, 0.902]) == pytest.approx(0.902)
    with pytest.raises(WaveError):
        post.ceiling([0, 1e-8], [0.6, 0.9])


def test_missing_and_garbled_input_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([]) == 1
    (tmp_path / "pump_dc.txt").write_text("0.1 -2e-5 0.1 -2e-5 0.1 -5e-5 0.1 -5e-5\n0.11 -2e-5 0.11 nan-ish 0.11 -5e-5 0.11 -5e-5\n")
    assert post.main([]) == 1
    assert post.main(["release"]) == 1
    (tmp_path / "pfd_release.txt").write_text("0 0 0 0\n1e-9 oops 1e-9 0\n")
    assert post.main(["release"]) == 1
    assert post.main(["other"]) == 2


def write_release(folder, orders):
    good = release_waves(1.3e-9)
    time, ref, dly = good[:3]
    columns = [ref, dly]
    for order in orders:
        columns += release_waves(1.3e-9, order)[3:]
    lines = [" ".join(f"{time[i]:.6e} {column[i]:.6e}" for column in columns) for i in range(len(time))]
    (folder / "pfd_release.txt").write_text("\n".join(lines) + "\n")


def test_release_deck_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    write_release(tmp_path, ["right"] * post.SWEEP_POINTS)
    assert post.main(["release"]) == 0
    assert "release_failures = 0" in capsys.readouterr().out
    write_release(tmp_path, ["right", "up_first"] * (post.SWEEP_POINTS // 2))
    assert post.main(["release"]) == 0
    assert "release_failures = 5" in capsys.readouterr().out
    write_release(tmp_path, ["right"] * (post.SWEEP_POINTS - 1))
    assert post.main(["release"]) == 1
