import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import dll_post  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 1.2
PERIOD = 1e-9
RELEASE = 5e-9
CYCLES = 80
STEP = 5e-12
EDGE = 40e-12


def square(rises, times):
    """A clock with 40 ps edges that rises at each given time and falls half a period later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, VDD), (rise + PERIOD / 2, VDD), (rise + PERIOD / 2 + EDGE, 0.0)]
    when, level = zip(*points)
    return np.interp(times, when, level)


def synthetic(start_error, final_error, gain, cells=8, late_tap=0.0):
    """Waves of a chain whose phase error decays geometrically from start to final after release."""
    times = np.arange(0.0, RELEASE + (CYCLES + 3) * PERIOD, STEP)
    launches = [0.3e-9 + n * PERIOD for n in range(int(times[-1] / PERIOD) + 1)]
    waves = {"rst_n": (list(times), list(np.where(times < RELEASE, 0.0, VDD)))}
    taps = [[] for _ in range(cells + 1)]
    dly = []
    for launch in launches:
        cycles_since = max(0.0, (launch - RELEASE) / PERIOD)
        error = final_error + (start_error - final_error) * (1 - gain) ** cycles_since
        chain = PERIOD + error
        for k in range(cells + 1):
            taps[k].append(launch + k * chain / cells)
        dly.append(launch + chain + late_tap)
    waves["ref"] = (list(times), list(square(launches, times)))
    waves["dly"] = (list(times), list(square(dly, times)))
    for k, edges in enumerate(taps):
        waves[f"c{k}"] = (list(times), list(square([edge - 1e-12 for edge in edges], times)))
    waves["vctrl"] = (list(times), [0.5] * len(times))
    return waves, [f"c{k}" for k in range(cells + 1)]


def test_known_lock():
    waves, taps = synthetic(-400e-12, 1e-12, 0.2)
    result = dll_post.figures(waves, taps)
    assert result["phase_error_ps"] == pytest.approx(1.0, abs=0.2)
    assert result["loop_gain"] == pytest.approx(0.2, abs=0.02)
    # 400 ps decays to 5 ps at 0.8 per cycle after about 19.6 cycles
    assert 17 <= result["lock_cycles"] <= 23
    # the first wave leaves 0.3 cycles after release
    assert result["start_error_ps"] == pytest.approx(-400 * 0.8 ** 0.3, abs=2)


def test_sign_of_a_late_dly_is_positive():
    late, taps = synthetic(300e-12, 3e-12, 0.3)
    early, _ = synthetic(-300e-12, -3e-12, 0.3)
    assert dll_post.figures(late, taps)["phase_error_ps"] == pytest.approx(3.0, abs=0.2)
    assert dll_post.figures(early, taps)["phase_error_ps"] == pytest.approx(-3.0, abs=0.2)


def test_slower_loop_takes_longer():
    fast, taps = synthetic(-400e-12, 0.0, 0.4)
    slow, _ = synthetic(-400e-12, 0.0, 0.1)
    assert dll_post.figures(fast, taps)["lock_cycles"] < dll_post.figures(slow, taps)["lock_cycles"] / 2


def test_static_error_outside_band_never_locks():
    waves, taps = synthetic(-400e-12, 8e-12, 0.3)
    assert dll_post.figures(waves, taps)["lock_cycles"] is None


def test_overshoot_is_the_opposite_excursion():
    errors = [(k, value) for k, value in enumerate([-400e-12, -100e-12, 50e-12, 20e-12, 5e-12])]
    assert dll_post.overshoot(errors) == pytest.approx(50e-12)
    flipped = [(k, -value) for k, value in errors]
    assert dll_post.overshoot(flipped) == pytest.approx(50e-12)


def test_missing_and_garbled_input_fail(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "dll_post.py"), "8"]
    missing = subprocess.run(command, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True)
    assert missing.returncode != 0
    (tmp_path / "dll.txt").write_text("0 1 0 1\nnot numbers\n")
    garbled = subprocess.run(command, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True)
    assert garbled.returncode != 0


def test_reset_never_released_fails():
    waves, taps = synthetic(-400e-12, 0.0, 0.2)
    times, _ = waves["rst_n"]
    waves["rst_n"] = (times, [0.0] * len(times))
    with pytest.raises(WaveError):
        dll_post.figures(waves, taps)


def test_no_lock_figure_when_never_locked(tmp_path, monkeypatch, capsys):
    names = ["rst_n", "ref", "dly", "vctrl", *[f"c{k}" for k in range(9)]]
    for final, locked in ((8e-12, False), (1e-12, True)):
        waves, _ = synthetic(-400e-12, final, 0.3)
        times = waves["rst_n"][0]
        rows = [" ".join(f"{times[i]:.6e} {waves[name][1][i]:.6e}" for name in names) for i in range(len(times))]
        (tmp_path / "dll.txt").write_text("\n".join(rows) + "\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        assert dll_post.main(["dll_post.py", "8"]) == 0
        out = capsys.readouterr().out
        assert ("lock_cycles =" in out) == locked
        assert "phase_error_ps =" in out
