import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import carve  # noqa: E402
import decks  # noqa: E402
import equations as eq  # noqa: E402
import figures  # noqa: E402
import measure  # noqa: E402


def line(stages=48, slow=125.0, fast=100.0):
    return [slow] * stages, [fast] * stages


# linearity

def test_equal_stages_give_no_inl():
    slow, fast = line()
    points = eq.transitions(slow, fast, 3.0)
    assert max(abs(value) for value in eq.inl(points)) == pytest.approx(0, abs=1e-12)


def test_one_slow_cell_moves_inl_by_the_equations():
    slow, fast = line()
    slow[23] *= 1.1
    inl = eq.inl(eq.transitions(slow, fast, 0.0))
    # T_k = 25 k + 12.5 from stage 24 on, endpoint LSB 25 + 12.5 / 47
    fitted = 25 + 12.5 / 47
    assert inl[23] == pytest.approx(587.5 / fitted - 23, abs=1e-9)
    assert inl[22] == pytest.approx(550 / fitted - 22, abs=1e-9)
    assert inl[23] == pytest.approx(0.2526, abs=1e-4)
    assert inl[0] == inl[-1] == 0


def test_inl_of_a_fast_cell_has_the_other_sign():
    slow, fast = line()
    slow[23] *= 0.9
    assert eq.inl(eq.transitions(slow, fast, 0.0))[23] < -0.2


def test_linear_offset_leaves_inl_alone():
    slow, fast = line()
    slow[10] += 5
    flat, tilted = eq.transitions(slow, fast, 0.0), eq.transitions(slow, fast, (-40.0, 1.5))
    # the residuals stay, only the fitted LSB that they are counted in changes
    assert [value * eq.fitted_lsb(flat) for value in eq.inl(flat)] == pytest.approx(
        [value * eq.fitted_lsb(tilted) for value in eq.inl(tilted)])


# code

def test_code_counts_the_arbiters_that_see_start_first():
    slow, fast = line()
    points = eq.transitions(slow, fast, 0.0)
    assert eq.code(100.0, points) == 3
    assert eq.code(100.5, points) == 4
    assert eq.code(-5.0, points) == 0
    assert eq.code(2000.0, points) == 48


def test_code_follows_the_offset_sign():
    slow, fast = line()
    # a negative offset means that STOP may lead by a little and the arbiter still reads START first
    assert eq.code(100.0, eq.transitions(slow, fast, -10.0)) == 4
    assert eq.code(100.0, eq.transitions(slow, fast, 10.0)) == 3
    assert eq.code(100.0, eq.transitions(slow, fast, (-10.0, -5.0))) == 5


def test_code_equals_the_lag_rule():
    slow = [125.0 + 0.3 * (k % 5) for k in range(48)]
    fast = [100.0 - 0.2 * (k % 3) for k in range(48)]
    points = eq.transitions(slow, fast, -7.0)
    for interval in (12.0, 333.3, 777.7):
        lags, total = [], 0.0
        for s, f in zip(slow, fast):
            total += s - f
            lags.append(interval - total)
        assert eq.code(interval, points) == sum(1 for lag in lags if lag > -7.0)


# continuous code

def test_position_below_the_first_transition_uses_the_first_lsb():
    slow, fast = line()
    slow[0] = 120.0
    points = eq.transitions(slow, fast, 0.0)
    assert points[0] == 20.0
    assert eq.position(0.0, points, 20.0) == pytest.approx(0.0)
    assert eq.position(10.0, points, 20.0) == pytest.approx(0.5)
    assert eq.position(points[4] + 12.5, points, 20.0) == pytest.approx(5.5)


def test_position_past_the_last_transition():
    slow, fast = line()
    points = eq.transitions(slow, fast, 0.0)
    assert eq.position(points[-1] + 50, points, 25.0) == pytest.approx(50.0)


# precision

def test_jitter_grows_with_the_code():
    value = eq.jitter(44, 0.6, 0.5, 1.8, 1.0, 0.0)
    assert value == pytest.approx(math.sqrt(44 * 0.61 + 3.24 + 1.0))
    assert eq.jitter(10, 0.0, 0.0, 0.0, 0.0, 0.1) == pytest.approx(1.0)
    assert eq.jitter(20, 0.0, 0.0, 0.0, 0.0, 0.1) == pytest.approx(2.0)


def test_precision_known_answer():
    widths = [25.0] * 47
    worst, code = eq.precision(widths, lambda k: eq.jitter(k, 0.6, 0.5, 1.8, 1.0, 0.0))
    assert worst == pytest.approx(math.sqrt(625 / 12 + 44 * 0.61 + 4.24))
    assert worst == pytest.approx(9.12, abs=0.01)
    assert code == 44


@pytest.mark.parametrize("wide", [3, 40])
def test_precision_takes_the_worst_code(wide):
    widths = [25.0] * 47
    widths[wide - 1] = 45.0
    worst, code = eq.precision(widths, lambda k: 1.0)
    assert code == wide
    assert worst == pytest.approx(math.sqrt(45.0 ** 2 / 12 + 1))


def test_precision_ignores_codes_past_44():
    widths = [25.0] * 47
    widths[45] = 90.0
    _, code = eq.precision(widths, lambda k: 0.0)
    assert code != 46


def test_quantisation_of_equal_bins():
    assert eq.quantisation([25.0] * 47) == pytest.approx(25 / math.sqrt(12))


def test_cell_jitter_known_answer():
    value = eq.cell_jitter(2.78e-23, 125e-12, 81e-6)
    assert value == pytest.approx(math.sqrt(2.78e-23 * 125e-12 / (2 * 81e-6 ** 2)))
    assert value == pytest.approx(0.163e-12, rel=0.01)


def test_periodic_ripple_bound():
    assert eq.periodic_ripple(1.0, 0.2, 8) == pytest.approx(0.2 / (2 * math.sin(math.pi / 8)))


# scale and period boundary

def test_scale_takes_the_chain_error():
    assert eq.scaled([125.0], 8.0, 1016.0) == pytest.approx([125.0 * 1008 / 1016])
    assert eq.scaled([125.0], -8.0, 992.0) == pytest.approx([125.0])


def test_lsb_error_sign():
    assert eq.lsb_error(8.0, 10.0) == pytest.approx(0.0)
    assert eq.lsb_error(8.0, -10.0) == pytest.approx(2.0)
    assert eq.lsb_error(-8.0, 10.0) == pytest.approx(-2.0)


def test_boundary_step_of_an_exact_lsb_is_zero():
    slow, fast = line()
    assert eq.boundary_step(eq.transitions(slow, fast, 0.0), 25.0, 40.0) == pytest.approx(0.0, abs=1e-9)


def test_boundary_step_of_a_short_lsb():
    slow, fast = line(slow=124.0)
    points = eq.transitions(slow, fast, 0.0)
    # 1000 ps spans 1000 / 24 codes, so the next edge reads 1.67 codes too many
    assert eq.boundary_step(points, 24.0, 40.0) == pytest.approx((40 - 1000 / 24) * 25)
    slow, fast = line(slow=126.0)
    assert eq.boundary_step(eq.transitions(slow, fast, 0.0), 26.0, 40.0) == pytest.approx((40 - 1000 / 26) * 25)


# agreement

def test_agreement_in_both_orders():
    assert eq.agreement([3, 5, 7], [3, 4, 9]) == 2
    assert eq.agreement([3, 4, 9], [3, 5, 7]) == 2
    assert eq.agreement([9, 4, 3], [7, 5, 3]) == 2


def test_agreement_needs_every_code():
    with pytest.raises(eq.ModelError):
        eq.agreement([3, 4], [3, 4, 5])
    with pytest.raises(eq.ModelError):
        eq.agreement([], [])


# arbiter offset

def conversion(interval, offset, slow, fast):
    lags, total = [], 0.0
    for s, f in zip(slow, fast):
        total += s - f
        lags.append(interval - total)
    return lags, [1 if lag > offset else 0 for lag in lags]


@pytest.mark.parametrize("offset", [-60.0, 4.0])
def test_offset_fit_brackets_a_constant_offset(offset):
    slow, fast = line()
    runs = [conversion(interval, offset, slow, fast) for interval in (97.0, 361.0, 612.0, 869.0)]
    base, slope, gap, violations = eq.offset_fit(runs)
    assert violations == 0
    assert abs(base - offset) < 12.5
    assert abs(slope) <= 1.0


def test_offset_fit_counts_a_bubble():
    slow, fast = line()
    lags, bits = conversion(400.0, 0.0, slow, fast)
    bits[2] = 0
    _, _, _, violations = eq.offset_fit([(lags, bits)])
    assert violations == 1


def test_offset_fit_needs_decisions():
    with pytest.raises(eq.ModelError):
        eq.offset_fit([])
    with pytest.raises(eq.ModelError):
        eq.offset_fit([([1.0, 2.0], [1, 2])])


# missing or garbled block results

def test_missing_or_garbled_delays_fail():
    slow, fast = line()
    with pytest.raises(eq.ModelError):
        eq.transitions(slow, fast[:47], 0.0)
    with pytest.raises(eq.ModelError):
        eq.transitions(slow, None, 0.0)
    fast[5] = float("nan")
    with pytest.raises(eq.ModelError):
        eq.transitions(slow, fast, 0.0)
    with pytest.raises(eq.ModelError):
        eq.scaled([125.0], float("nan"), 1000.0)
    with pytest.raises(eq.ModelError):
        eq.code(None, [25.0])


def test_report_refuses_a_nan(capsys):
    with pytest.raises(eq.ModelError):
        figures.report({"inl_lsb": 0.3, "precision_ps": float("nan")})
    with pytest.raises(eq.ModelError):
        figures.report({"agreement_lsb": None})
    assert capsys.readouterr().out == ""


NOISE_LOG = """i(vpn_s) = 8.1e-05
i(vpp_s) = 7.5e-05
i(vpn_f) = 1.0e-04
i(vpp_f) = 9.4e-05
slope_n_s = 7.3e-04
slope_p_s = 7.4e-04
slope_n_f = 8.3e-04
slope_p_f = 8.5e-04
onoise_spectrum = 5.2e-12
onoise_spectrum = 4.8e-12
onoise_spectrum = 5.6e-12
onoise_spectrum = 5.2e-12
"""


def test_noise_log_is_read():
    noise = measure.noise(NOISE_LOG)
    assert noise["n_s"] == (pytest.approx(8.1e-05), pytest.approx(5.2e-12 ** 2))
    assert noise["p_f"][1] == pytest.approx(5.2e-12 ** 2)
    assert noise["slope_p_f"] == pytest.approx(8.5e-04)


@pytest.mark.parametrize("cut", ["onoise_spectrum = 5.6e-12\n", "i(vpp_f) = 9.4e-05\n", "slope_n_s = 7.3e-04\n"])
def test_noise_log_with_a_line_missing_fails(cut):
    with pytest.raises(eq.ModelError):
        measure.noise(NOISE_LOG.replace(cut, "", 1))


def test_noise_log_with_garbage_fails():
    with pytest.raises(eq.ModelError):
        measure.noise(NOISE_LOG.replace("i(vpn_s) = 8.1e-05", "i(vpn_s) = nan"))


def test_missing_array_run_fails(tmp_path):
    with pytest.raises(eq.ModelError):
        measure.array(tmp_path, [3e-9], 6.4e-9)


def test_missing_dll_run_fails(tmp_path):
    with pytest.raises(eq.ModelError):
        measure.dll(tmp_path, "slow")


# replica cut

NETLIST = """* array
.subckt array rep_s_in_p rep_s_in_n rep_s_ref rep_s_dly vbn_s vbp_s vbn_f s1_p vdd vss
X0 xrep_s_c0_p rep_s_in_p xrep_s_xcell0_sn_a vss sg13_lv_nmos w=1e-06 l=0.13u ng=2
X1 xrep_s_c0_p vbp_s vdd vdd sg13_lv_pmos w=1e-06 l=0.26u ng=2
X2 s1_p vbn_s vss vss sg13_lv_nmos w=1e-06 l=0.26u ng=2
C0 xrep_s_c0_p s1_p 1e-16
C1 xrep_s_c0_p vbn_f 2e-16
C2 s1_p vss 3e-16
.ends
"""


def test_replica_cut_keeps_the_chain_and_grounds_its_neighbours():
    text, devices, capacitors = carve.replica(NETLIST, "slow")
    assert devices == 2 and capacitors == 2
    assert "X0 xrep_s_c0_p in_p xrep_s_xcell0_sn_a vss" in text
    assert "X1 xrep_s_c0_p vbp vdd vdd" in text
    assert "C0 xrep_s_c0_p vss 1e-16" in text
    assert "X2" not in text and "C2" not in text


def test_replica_cut_refuses_a_device_that_leaves_the_chain():
    with pytest.raises(eq.ModelError):
        carve.replica(NETLIST.replace("X1 xrep_s_c0_p vbp_s", "X1 xrep_s_c0_p s1_p"), "slow")
    with pytest.raises(eq.ModelError):
        carve.replica(NETLIST, "fast")


# dll settling

def ringing(final, cycles=100, start=12.0, decay=0.9):
    return [final + start * decay ** k * (-1) ** k for k in range(cycles)]


def test_settle_index_known_answer():
    errors = ringing(3.0)
    # 12 * 0.9^k first stays within 1 ps from k = 24
    assert eq.settle_index(errors, 20, 1.0) == 24


def test_settle_index_is_taken_about_the_settled_error():
    # a loop settled at -9 ps never enters the 5 ps lock band, but still settles
    assert eq.settle_index(ringing(-9.0), 20, 1.0) == 24
    assert eq.settle_index([-value for value in ringing(9.0)], 20, 1.0) == 24


def test_settle_index_fails_without_a_settled_window():
    with pytest.raises(eq.ModelError):
        eq.settle_index(ringing(3.0, cycles=40), 20, 1.0)
    with pytest.raises(eq.ModelError):
        eq.settle_index([0.0, 5.0] * 30, 20, 1.0)


@pytest.mark.parametrize("errors", [None, [], [1.0] * 10, [1.0] * 19 + [math.nan]])
def test_settle_index_needs_its_errors(errors):
    with pytest.raises(eq.ModelError):
        eq.settle_index(errors, 20, 1.0)


# array deck

@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for key, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(key, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def wave(text, source):
    line = next(entry for entry in text.splitlines() if entry.startswith(source + " "))
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time[:-1]) * 1e-12, level) for time, level in zip(words[::2], words[1::2])]


def test_array_deck_rests_the_lines_before_every_start(signoff_files):
    text, starts = decks.array_deck(0.54, 0.56, [130e-12, 490e-12, 845e-12], 7.6e-9)
    assert starts == pytest.approx([3e-9, 14.1e-9, 25.2e-9])
    assert ".tran 20p 32.80n" in text
    # the reset's falling edge begins 2 ns before each start and ends 40 ps later
    falls = [time for (time, level), (_, before) in zip(wave(text, "vrst")[1:], wave(text, "vrst")) if level == "0"
             and before == "{vdd}"]
    assert [start - fall for start, fall in zip(starts, falls)] == pytest.approx([1.96e-9] * 3)


def test_array_deck_clears_every_arbiter(signoff_files):
    text, _ = decks.array_deck(0.54, 0.56, [180e-12], 7.6e-9)
    line = next(entry for entry in text.splitlines() if entry.startswith(".ic v(therm0)"))
    assert line.split()[1:] == [f"v(therm{k})=0" for k in range(48)]
    assert ".tran 20p 10.60n" in text


def test_array_deck_needs_an_interval(signoff_files):
    with pytest.raises(decks.DeckError):
        decks.array_deck(0.54, 0.56, [], 7.6e-9)


def test_transitions_out_of_order_follow_the_ones_count():
    slow = [125.0] * 48
    fast = [100.0] * 48
    slow[10], fast[10] = 110.0, 112.0
    stage_points = eq.transitions(slow, fast, 0.0)
    assert eq.disorders(stage_points) == 1
    points = eq.ordered(stage_points)
    for interval in (240.0, 249.0, 251.0, 260.0, 300.0):
        assert eq.code(interval, points) == eq.code(interval, stage_points)
    assert all(width > 0 for width in eq.bins(points))
    assert eq.position(250.0, points, 25.0) == pytest.approx(11.0)
    assert eq.disorders(list(reversed(points))) == 47


def test_one_conversion_gives_no_offset_slope():
    lags = [200.0 - 25.0 * k for k in range(1, 49)]
    bits = [1 if lag > -10.0 else 0 for lag in lags]
    bits[3] = 0
    one = {"conversions": [{"lags": lags, "bits": bits}]}
    base, slope, _, violations = figures.arbiter_offset(one)
    assert slope == 0.0
    assert violations == 1
    assert -25.0 < base < 0.0
