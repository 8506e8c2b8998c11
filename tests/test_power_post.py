import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import power_post as post  # noqa: E402
from test_waves import raw_file  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 1.2
STEP = 0.05e-9
HIT = 36.02e-9
IDLE_UA = {"vclock": 150, "vrep_s": 400, "vrep_f": 350, "vdll_s": 700, "vdll_f": 720, "vsync": 200,
           "vseq": 1, "vlines": 2, "vbias_s": 560, "vbias_f": 580}


def channel(idle=IDLE_UA, hit_ma=1.0, hit_source="vlines", hits=(HIT,), ramp_ua=0.0, drift_v=0.0):
    """Supplies drawing constant currents, one of them hit_ma more for 1 ns after each hit."""
    times = [k * STEP for k in range(int(round(53e-9 / STEP)) + 1)]
    waves = {"time": times, "v(vdd_clock)": [VDD] * len(times)}
    waves["v(hit)"] = [VDD if any(hit <= t < hit + 2e-9 for hit in hits) else 0.0 for t in times]
    for name, start in (("v(vctrl_s)", 0.50), ("v(vctrl_f)", 0.53)):
        waves[name] = [start + drift_v * min(max((t - 20e-9) / 15e-9, 0), 1) for t in times]
    for source, micro in idle.items():
        current = []
        for t in times:
            value = micro * 1e-6 + ramp_ua * 1e-6 * min(max((t - 20e-9) / 15e-9, 0), 1)
            if source == hit_source and any(hit + 1e-9 <= t < hit + 2e-9 for hit in hits):
                value += hit_ma * 1e-3
            current.append(-value)
        waves[f"i({source})"] = current
    return waves


def test_known_idle_currents_and_hit_energy():
    result = post.figures(channel())
    assert result["clock_buffer_ua"] == pytest.approx(150, rel=1e-3)
    assert result["replica_slow_mw"] == pytest.approx(0.48, rel=1e-3)
    total = sum(micro for source, micro in IDLE_UA.items() if source not in ("vbias_s", "vbias_f"))
    assert result["idle_power_mw"] == pytest.approx(total * VDD * 1e-3, rel=1e-3)
    # 1 mA for 1 ns at 1.2 V
    assert result["hit_energy_pj"] == pytest.approx(1.2, rel=0.02)
    assert result["lines_hit_pj"] == pytest.approx(1.2, rel=0.02)
    assert result["clock_buffer_hit_pj"] == pytest.approx(0, abs=1e-3)
    assert result["power_mw"] == pytest.approx(total * VDD * 1e-3 + 10e6 * 1.2e-12 * 1e3, rel=1e-3)


def test_bias_copies_are_split_from_their_loops_and_not_added():
    result = post.figures(channel())
    assert result["replica_bias_slow_ua"] == pytest.approx(560, rel=1e-3)
    assert result["dll_slow_rest_ua"] == pytest.approx(140, rel=1e-3)
    assert result["dll_fast_rest_ua"] == pytest.approx(140, rel=1e-3)
    larger = dict(IDLE_UA, vbias_s=5000)
    assert post.figures(channel(larger))["idle_power_mw"] == pytest.approx(result["idle_power_mw"], rel=1e-6)


def test_hit_energy_lands_on_its_block():
    result = post.figures(channel(hit_source="vsync", hit_ma=2.0))
    assert result["synchroniser_hit_pj"] == pytest.approx(2.4, rel=0.02)
    assert result["lines_hit_pj"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("ramp", [40.0, -40.0])
def test_current_still_moving_fails(ramp):
    with pytest.raises(WaveError):
        post.figures(channel(ramp_ua=ramp))


@pytest.mark.parametrize("drift", [5e-3, -5e-3])
def test_vctrl_still_moving_fails(drift):
    with pytest.raises(WaveError):
        post.figures(channel(drift_v=drift))


@pytest.mark.parametrize("hits", [(), (HIT, HIT + 5e-9)])
def test_other_than_one_hit_fails(hits):
    with pytest.raises(WaveError):
        post.figures(channel(hits=hits))


def test_supplies_with_the_wrong_sign_fail():
    flipped = channel()
    for name in list(flipped):
        if name.startswith("i("):
            flipped[name] = [-value for value in flipped[name]]
    with pytest.raises(WaveError):
        post.figures(flipped)


def write_raw(path, waves):
    names = list(waves)
    raw_file(path, names, list(zip(*(waves[name] for name in names))))


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "power_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    write_raw(tmp_path / "power.raw", channel())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "clock_buffer_ua = 150" in done.stdout
    assert "power_mw = " in done.stdout


def test_script_fails_on_missing_vector(tmp_path):
    waves = channel()
    del waves["i(vsync)"]
    write_raw(tmp_path / "power.raw", waves)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_script_fails_on_missing_and_garbled_raw(tmp_path):
    assert run_script(tmp_path).returncode != 0
    (tmp_path / "power.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 9\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    assert run_script(tmp_path).returncode != 0
