import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import arbiter_post  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 1.2
PERIOD = 1.2e-9
CLOCK = 500e-12
RESET = 950e-12
RAMP = 50e-12
OUTPUT_RAMP = 20e-12
PRESET = 300e-12


def schedule(fine=np.arange(-6e-12, 6.01e-12, 0.5e-12), coarse=(-50e-12, 50e-12)):
    """Data leads per cycle, each decision after a preset to the opposite output."""
    leads = []
    for value in coarse:
        leads += [-PRESET if value > 0 else PRESET, value]
    for index, value in enumerate(fine):
        leads += [-PRESET if index % 2 == 0 else PRESET, value]
    return leads


def ramp_points(points, centre, start, end, width):
    points += [(centre - width / 2, start), (centre + width / 2, end)]


def synthesize(path, leads, edge=2e-12, t0=300e-12, tau=10e-12, kicks=(), skip=(),
               unresolved=()):
    """Write a wrdata file of the bench for a known boundary, tau and kickback."""
    clk, dp, dn, q = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)]
    state = 0
    expected = []
    for cycle, lead in enumerate(leads):
        start = cycle * PERIOD
        clock = start + CLOCK
        ramp_points(clk, clock, 0, VDD, RAMP)
        ramp_points(clk, start + RESET, VDD, 0, RAMP)
        if cycle not in skip:
            ramp_points(dp, clock - lead, 0, VDD, RAMP)
            ramp_points(dn, clock - lead, VDD, 0, RAMP)
            ramp_points(dp, start + RESET + 60e-12, VDD, 0, RAMP)
            ramp_points(dn, start + RESET + 60e-12, 0, VDD, RAMP)
        decision = int(lead > edge)
        delay = t0 - tau * math.log(abs(lead - edge) / 1e-12)
        if decision != state:
            ramp_points(q, clock + delay, state * VDD, decision * VDD, OUTPUT_RAMP)
            expected.append((lead, delay))
        state = decision
    end = len(leads) * PERIOD
    time = np.arange(0.0, end, 1e-12)
    waves = {name: np.interp(time, *zip(*points)) for name, points in
             (("clk", clk), ("dp", dp), ("dn", dn), ("q", q))}
    qb = VDD - waves["q"]
    for cycle in unresolved:
        window = time > cycle * PERIOD + CLOCK
        waves["q"][window] = 0.5 * VDD
        qb[window] = 0.5 * VDD
    for cycle, name, amplitude in kicks:
        clock = cycle * PERIOD + CLOCK
        waves[name] += amplitude * np.exp(-((time - clock - 100e-12) / 15e-12) ** 2)
    columns = [time, waves["dp"], waves["dn"], waves["clk"], waves["q"], qb,
               np.full_like(time, VDD)]
    lines = [" ".join(arbiter_post.COLUMNS)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")
    return expected


def test_known_boundary_and_tau(tmp_path):
    path = tmp_path / "arbiter.txt"
    synthesize(path, schedule(), edge=2.2e-12, tau=10e-12)
    values = arbiter_post.figures(path)
    assert values["aperture_offset_ps"] == pytest.approx(2.25, abs=0.01)
    assert values["resolution_tau_ps"] == pytest.approx(10, rel=0.05)
    expected = 300 - 10 * math.log(50 - 2.2)
    assert values["clk_to_q_ps"] == pytest.approx(expected, abs=0.01)


def test_negative_boundary_and_slower_latch(tmp_path):
    path = tmp_path / "arbiter.txt"
    synthesize(path, schedule(), edge=-3.3e-12, tau=25e-12)
    values = arbiter_post.figures(path)
    assert values["aperture_offset_ps"] == pytest.approx(-3.25, abs=0.01)
    assert values["resolution_tau_ps"] == pytest.approx(25, rel=0.05)


def test_kickback_takes_the_largest_rail_excursion_in_either_order(tmp_path):
    leads = schedule()
    held = [cycle for cycle, lead in enumerate(leads) if lead <= -PRESET]
    for kicks in (((held[1], "dp", 0.025), (held[3], "dn", -0.010)),
                  ((held[1], "dn", 0.010), (held[3], "dp", -0.025))):
        path = tmp_path / "arbiter.txt"
        synthesize(path, leads, kicks=kicks)
        assert arbiter_post.figures(path)["kickback_mv"] == pytest.approx(25, rel=0.02)


def test_kickback_ignores_a_rail_that_has_just_switched(tmp_path):
    leads = schedule()
    early = [cycle for cycle, lead in enumerate(leads) if lead >= PRESET]
    path = tmp_path / "arbiter.txt"
    synthesize(path, leads, kicks=((early[0], "dp", 0.1),))
    assert arbiter_post.figures(path)["kickback_mv"] < 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="missing"):
        arbiter_post.figures(tmp_path / "arbiter.txt")


def test_garbled_and_short_files_fail(tmp_path):
    path = tmp_path / "arbiter.txt"
    synthesize(path, schedule())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1] + ["1.0 x 2.0"] + lines[2:]) + "\n")
    with pytest.raises(WaveError, match="garbled"):
        arbiter_post.figures(path)
    path.write_text("\n".join(lines[:50]) + "\n")
    with pytest.raises(WaveError):
        arbiter_post.figures(path)
    path.write_text("time v(d_p)\n0 0\n")
    with pytest.raises(WaveError, match="columns"):
        arbiter_post.figures(path)


def test_missing_data_edge_fails(tmp_path):
    path = tmp_path / "arbiter.txt"
    synthesize(path, schedule(), skip=(5,))
    with pytest.raises(WaveError, match="data edges"):
        arbiter_post.figures(path)


def test_unresolved_output_fails(tmp_path):
    path = tmp_path / "arbiter.txt"
    leads = schedule()
    synthesize(path, leads, unresolved=(len(leads) - 1,))
    with pytest.raises(WaveError, match="unresolved"):
        arbiter_post.figures(path)


def test_decision_that_never_flips_fails(tmp_path):
    path = tmp_path / "arbiter.txt"
    synthesize(path, schedule(), edge=400e-12)
    with pytest.raises(WaveError, match="never flips"):
        arbiter_post.figures(path)


def test_non_monotonic_decisions_fail():
    records = [{"lead": lead, "decision": decision, "delay": None, "clock": 0.0}
               for lead, decision in ((-2e-12, 0), (-1e-12, 1), (0.0, 0), (1e-12, 1))]
    with pytest.raises(WaveError, match="monotonic"):
        arbiter_post.boundary(records)


def test_too_few_delays_near_the_boundary_fail(tmp_path):
    path = tmp_path / "arbiter.txt"
    synthesize(path, schedule(fine=np.array([-1e-12, 1e-12])), edge=0.0)
    with pytest.raises(WaveError, match="needed on each"):
        arbiter_post.figures(path)


def test_post_script_exits_nonzero_without_output(tmp_path):
    script = ROOT / "benches" / "arbiter_post.py"
    done = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "=" not in done.stdout
