import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import channel_post  # noqa: E402
from waves import WaveError  # noqa: E402

VDD = 1.2
STEP = 10e-12
EDGE = 40e-12
LSB = 25e-12


def pulses(times, rises, width):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, VDD), (rise + width, VDD), (rise + width + EDGE, 0.0)]
    when, level = zip(*sorted(points))
    return np.interp(times, when, level)


BOUNDARY = 0.265e-9


def chosen_edges(hits):
    """The first reference edge (0.3 ns + n) at least the decision boundary after each hit."""
    return [np.ceil((hit + BOUNDARY - 0.3e-9) / 1e-9) * 1e-9 + 0.3e-9 for hit in hits]


def channel(intervals, lsb=LSB, offset_codes=-1, words=None, bubble_at=None, idle_ma=1.0, hit_pc=1.0,
            stop_delay=0.7e-9, sag_mv=None, ready_after=15e-9, kick_mv=0.0, tail_mv=0.0, moved=(), gate_edges=1):
    """Waves of a channel whose code is offset + interval / lsb, rounded down, one hit every 20 ns.

    STOP follows the gate clock edge of the chosen reference edge, and stop_out comes stop_delay (one value
    or one a hit) after that edge. Hits listed in moved decide late and take STOP gate_edges edges later.
    """
    stop = 100e-9 + 20e-9 * len(intervals) + 10e-9
    times = np.arange(0.0, stop, STEP)
    hits = [100.15e-9 + 20e-9 * k for k in range(len(intervals))]
    edges = chosen_edges(hits)
    delays = list(stop_delay) if np.ndim(stop_delay) else [stop_delay] * len(hits)
    passed = [edge + (gate_edges * 1e-9 if k in moved else 0.0) for k, edge in enumerate(edges)]
    lags = [delay - 0.2e-9 for delay in delays]
    stops = [edge + lag + 0.1e-9 for edge, lag in zip(passed, lags)]
    starts = [stop - interval for stop, interval in zip(stops, intervals)]
    valid = [hit + 7e-9 for hit in hits]
    waves = {"time": list(times), "v(vdd)": [VDD] * len(times)}
    waves["v(hit)"] = list(pulses(times, hits, 2e-9))
    waves["v(xch.start_p)"] = list(pulses(times, starts, 6e-9))
    waves["v(xch.stop_p)"] = list(pulses(times, stops, 6e-9))
    produced = valid if words is None else [when for k, when in enumerate(valid) for _ in range(words[k])]
    offsets = [0.0] * len(produced)
    if words is not None:
        seen = {}
        for index, when in enumerate(produced):
            seen[when] = seen.get(when, -1) + 1
            offsets[index] = seen[when] * 3e-9
    waves["v(word_valid)"] = list(pulses(times, [when + extra for when, extra in zip(produced, offsets)], 1e-9))
    codes = [max(0, min(48, int(offset_codes + interval / lsb))) for interval in intervals]
    for bit in range(48):
        level = np.zeros(len(times))
        for k, code in enumerate(codes):
            on = bit < code or (bubble_at == (k, bit))
            if on:
                level[(times >= valid[k] - 1e-9) & (times < valid[k] + 5e-9)] = VDD
        waves[f"v(therm{bit})"] = list(level)
    current = np.full(len(times), -idle_ma * 1e-3)
    for hit in hits:
        # a square current pulse of hit_pc picocoulomb over 1 ns after each hit
        current[(times >= hit + 1e-9) & (times < hit + 2e-9)] -= hit_pc * 1e-12 / 1e-9
    waves["i(vdd)"] = list(current)
    waves["v(ref_clk)"] = list(pulses(times, np.arange(0.3e-9, stop, 1e-9), 0.5e-9))
    decisions = [edge + (0.6e-9 if k in moved else 0.15e-9) for k, edge in enumerate(edges)]
    waves["v(xch.xsync.sq)"] = list(pulses(times, decisions, 3e-9))
    # the gate clock runs on every reference edge from the hit for five periods
    clocks = [hit + 0.15e-9 + n * 1e-9 + lag for hit, lag in zip(hits, lags) for n in range(5)]
    waves["v(xch.xsync.gck)"] = list(pulses(times, clocks, 0.5e-9))
    waves["v(stop_out)"] = list(pulses(times, [edge + delay for edge, delay in zip(passed, delays)], 5e-9))
    waves["v(ready)"] = list(VDD - pulses(times, hits, ready_after))
    sag_mv = sag_mv or {}
    for number, net in enumerate(channel_post.BIAS_NETS):
        # each net at its level with 3 mV of 1 GHz ripple, less a 2 ns sag of sag_mv from 2 ns after each hit
        level = 0.4 + 0.1 * number + 3e-3 * np.sin(2 * np.pi * times / 1e-9)
        for hit in hits:
            level = level - sag_mv.get(net, 0.0) * 1e-3 * ((times >= hit + 2e-9) & (times < hit + 4e-9))
            # the line reset's kick after done, and a tail that is still there at re-arm
            level = level + kick_mv * 1e-3 * ((times >= hit + 7e-9) & (times < hit + 8e-9))
            level = level + tail_mv * 1e-3 * ((times >= hit + 8e-9) & (times < hit + ready_after + 1e-9))
        waves[f"v(xch.{net})"] = list(level)
    waves["v(xch.done)"] = list(pulses(times, [hit + 6e-9 for hit in hits], 2e-9))
    return waves, codes


INTERVALS = [80e-12, 300e-12, 510e-12, 720e-12, 930e-12, 1140e-12]


def test_codes_and_scale():
    waves, codes = channel(INTERVALS)
    records = channel_post.convert(waves, last_is_release=False)
    assert [record["code"] for record in records] == codes
    result = channel_post.judge(records)
    assert result["mean_lsb_ps"] == pytest.approx(25, abs=0.8)
    assert result["code_error_lsb"] < 1
    assert result["ready_ns"] == pytest.approx(7.0, abs=0.05)


def test_a_wider_lsb_reads_wider():
    waves, _ = channel(INTERVALS, lsb=50e-12)
    result = channel_post.judge(channel_post.convert(waves, last_is_release=False))
    assert result["mean_lsb_ps"] == pytest.approx(50, abs=2)


def test_a_wrong_code_is_seen_in_either_place():
    for wrong in (1, 4):
        intervals = list(INTERVALS)
        intervals[wrong] += 150e-12
        waves, _ = channel(intervals)
        records = channel_post.convert(waves, last_is_release=False)
        for record, true in zip(records, INTERVALS):
            record["interval"] = true
        assert channel_post.judge(records)["code_error_lsb"] > 4


def test_a_missing_or_double_word_is_full_scale():
    for words in ([1, 1, 0, 1, 1, 1], [1, 1, 1, 2, 1, 1]):
        waves, _ = channel(INTERVALS, words=words)
        result = channel_post.judge(channel_post.convert(waves, last_is_release=False))
        assert result["code_error_lsb"] == 48
        assert result["word_errors"] == 1


def test_release_hit_may_give_no_word():
    waves, _ = channel(INTERVALS + [400e-12], words=[1, 1, 1, 1, 1, 1, 0])
    result = channel_post.judge(channel_post.convert(waves, last_is_release=True))
    assert result["code_error_lsb"] < 1
    assert result["word_errors"] == 0


def test_bubble_counts_but_code_is_the_count_of_ones():
    assert channel_post.thermometer([True, True, False, True, False]) == (3, 1)
    assert channel_post.thermometer([True, True, True, False, False]) == (3, 0)


def test_power_is_idle_plus_rate_times_energy():
    waves, _ = channel(INTERVALS, idle_ma=1.0, hit_pc=2.0)
    result = channel_post.power(waves, [100.15e-9 + 20e-9 * k for k in range(6)])
    assert result["idle_power_mw"] == pytest.approx(1.2, rel=0.01)
    assert result["hit_energy_pj"] == pytest.approx(2.4, rel=0.02)
    assert result["power_mw"] == pytest.approx(1.2 + 10e6 * 2.4e-12 * 1e3, rel=0.01)


def test_falling_codes_fail():
    waves, _ = channel(INTERVALS)
    records = channel_post.convert(waves, last_is_release=False)
    for record in records:
        record["code"] = 48 - record["code"]
    with pytest.raises(WaveError):
        channel_post.judge(records)


def test_missing_and_garbled_raw_fail(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "channel_post.py")]
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    assert subprocess.run(command, env=environment, capture_output=True).returncode != 0
    (tmp_path / "channel.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 9\nVariables:\n\t0\ttime\ttime\nBinary:\n")
    assert subprocess.run(command, env=environment, capture_output=True).returncode != 0


def test_cases_count_words():
    waves, _ = channel(INTERVALS[:3], words=[1, 1, 0])
    assert channel_post.cases(channel_post.convert(waves, last_is_release=True))["word_errors"] == 0
    for words in ([1, 0, 0], [2, 1, 1], [1, 1, 2]):
        waves, _ = channel(INTERVALS[:3], words=words)
        assert channel_post.cases(channel_post.convert(waves, last_is_release=True))["word_errors"] == 1


def test_unknown_mode_fails(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "channel_post.py"), "nokind"]
    environment = {"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    assert subprocess.run(command, env=environment, capture_output=True).returncode != 0


def hit_times(count=6):
    return [100.15e-9 + 20e-9 * k for k in range(count)]


def test_stop_out_from_its_own_edge():
    waves, _ = channel(INTERVALS, stop_delay=0.7e-9)
    result = channel_post.stop_out_delays(waves, hit_times())
    assert result["stop_out_min_ns"] == pytest.approx(0.7, abs=0.01)
    assert result["stop_out_max_ns"] == pytest.approx(0.7, abs=0.01)


def test_stop_out_later_than_a_period_is_not_folded():
    waves, _ = channel(INTERVALS, stop_delay=1.15e-9)
    result = channel_post.stop_out_delays(waves, hit_times())
    assert result["stop_out_max_ns"] == pytest.approx(1.15, abs=0.01)
    assert result["stop_out_min_ns"] == pytest.approx(1.15, abs=0.01)


@pytest.mark.parametrize("moved_delay, other_delay", [(0.9e-9, 1.0e-9), (1.05e-9, 0.95e-9)])
def test_a_late_decision_counts_from_the_edge_that_passed_stop(moved_delay, other_delay):
    delays = [other_delay] * 6
    delays[2] = moved_delay
    waves, _ = channel(INTERVALS, stop_delay=delays, moved=(2,))
    result = channel_post.stop_out_delays(waves, hit_times())
    assert result["stop_out_min_ns"] == pytest.approx(min(delays) * 1e9, abs=0.01)
    assert result["stop_out_max_ns"] == pytest.approx(max(delays) * 1e9, abs=0.01)


def test_a_gate_clock_two_edges_after_the_decision_fails():
    waves, _ = channel(INTERVALS, moved=(3,), gate_edges=2)
    with pytest.raises(WaveError):
        channel_post.stop_out_delays(waves, hit_times())


def test_a_missing_gate_clock_fails():
    waves, _ = channel(INTERVALS)
    del waves["v(xch.xsync.gck)"]
    with pytest.raises(KeyError):
        channel_post.stop_out_delays(waves, hit_times())


@pytest.mark.parametrize("signal, measure", [
    ("v(xch.xsync.sq)", "stop_out_delays"), ("v(xch.xsync.gck)", "stop_out_delays"), ("v(stop_out)", "stop_out_delays"),
    ("v(xch.stop_p)", "stop_out_delays"), ("v(ready)", "dead_time")])
def test_a_signal_that_never_rises_fails(signal, measure):
    waves, _ = channel(INTERVALS)
    waves[signal] = [0.0] * len(waves["time"])
    with pytest.raises(WaveError):
        getattr(channel_post, measure)(waves, hit_times())


def test_bias_ripple_alone_is_no_excursion():
    waves, _ = channel(INTERVALS)
    result = channel_post.bias_excursions(waves, hit_times())
    assert result["bias_excursion_mv"] < 0.05


def test_bias_sag_is_found_on_its_net_in_either_order():
    for worst, other in (("vbn_s", "vbp_f"), ("vbp_f", "vbn_s")):
        waves, _ = channel(INTERVALS, sag_mv={worst: 2.0, other: 0.5})
        result = channel_post.bias_excursions(waves, hit_times())
        assert result[f"bias_{worst}_mv"] == pytest.approx(2.0, abs=0.05)
        assert result[f"bias_{other}_mv"] == pytest.approx(0.5, abs=0.05)
        assert result["bias_excursion_mv"] == pytest.approx(2.0, abs=0.05)


def test_bias_net_missing_fails():
    waves, _ = channel(INTERVALS)
    del waves["v(xch.vbp_s)"]
    with pytest.raises(KeyError):
        channel_post.bias_excursions(waves, hit_times())


def test_dead_time_is_hit_to_ready():
    for after in (12e-9, 17e-9):
        waves, _ = channel(INTERVALS, ready_after=after)
        assert channel_post.dead_time(waves, hit_times()[:-1])["dead_time_ns"] == pytest.approx(after * 1e9, abs=0.05)


def test_no_idle_window_fails():
    waves, _ = channel(INTERVALS)
    with pytest.raises(WaveError):
        channel_post.power(waves, [5e-9, 25e-9])


def test_the_line_reset_kick_is_not_a_running_excursion():
    waves, _ = channel(INTERVALS, kick_mv=7.0)
    result = channel_post.bias_excursions(waves, hit_times())
    assert result["bias_excursion_mv"] < 0.05
    assert result["bias_rearm_mv"] < 0.05


def test_a_tail_at_re_arm_is_reported():
    waves, _ = channel(INTERVALS, tail_mv=0.4)
    result = channel_post.bias_excursions(waves, hit_times())
    assert result["bias_rearm_mv"] == pytest.approx(0.4, abs=0.02)
    assert result["bias_excursion_mv"] < 0.05


def logic_waves(waves, codes, coarse_shift=0, fine_shift=0, ack_delay=4e-9, extra_output=None, output_delay=6e-9):
    """Add the logic's pins to a channel: reset released at 5 ns, clk rising at 0.1 ns + 2n, ack a fixed
    time after each word and ts_valid 6 ns after ack for a word read after the 64th clk edge of the hold."""
    times = np.asarray(waves["time"])
    hits = [record["hit"] for record in channel_post.convert(waves, last_is_release=False)]
    sources = channel_post.stop_sources(waves, hits)
    words = [hit + 7e-9 for hit in hit_times(len(codes))]
    acks = [word + ack_delay for word in words]
    hold_end = 0.1e-9 + 66 * 2e-9
    kept = [ack for ack in acks if ack > hold_end + 1e-9]
    outputs = [ack + output_delay for ack in kept] + ([extra_output] if extra_output else [])
    waves["v(rst_n)"] = list(pulses(times, [5e-9], 1.0))
    waves["v(clk_logic)"] = list(pulses(times, np.arange(0.1e-9, times[-1], 2e-9), 1e-9))
    waves["v(ack)"] = list(pulses(times, acks, 6e-9))
    waves["v(ts_valid)"] = list(pulses(times, outputs, 2e-9))
    values = {name: np.zeros(len(times)) for name, width in channel_post.BUSES for name in
              [f"{name}{bit}" for bit in range(width)]}
    for hit, code, ack in zip(hits, codes, acks):
        if ack not in kept:
            continue
        count = sources[hit][0] + coarse_shift
        fine = code + fine_shift
        stamp = (40 * count - fine) % 163840
        window = (times >= ack + output_delay) & (times < ack + output_delay + 2e-9)
        for name, value, width in (("timestamp", stamp, 18), ("fine", fine, 6), ("coarse", count, 12)):
            for bit in range(width):
                if value >> bit & 1:
                    values[f"{name}{bit}"][window] = VDD
    for name, level in values.items():
        waves[f"v({name})"] = list(level)
    return waves, sources


def logic_figures(waves):
    records = channel_post.convert(waves, last_is_release=False)
    hits = [record["hit"] for record in records]
    return channel_post.logic_words(waves, records, channel_post.stop_sources(waves, hits)), records


def test_logic_keeps_words_after_the_hold_with_their_timestamps():
    waves, codes = channel(INTERVALS)
    waves, sources = logic_waves(waves, codes)
    result, records = logic_figures(waves)
    assert (result["words_dropped"], result["words_kept"]) == (2, 4)
    assert result["logic_word_errors"] == 0 and result["timestamp_errors"] == 0
    hit = records[3]["hit"]
    assert records[3]["timestamp"] == 40 * sources[hit][0] - codes[3]
    assert sources[hit][0] == round((sources[hit][1] - 0.32e-9) / 1e-9) + 1


@pytest.mark.parametrize("coarse_shift, fine_shift", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_a_count_or_a_code_one_off_is_a_timestamp_error(coarse_shift, fine_shift):
    waves, codes = channel(INTERVALS)
    waves, _ = logic_waves(waves, codes, coarse_shift=coarse_shift, fine_shift=fine_shift)
    result, _ = logic_figures(waves)
    assert result["timestamp_errors"] == 4


def test_an_output_after_the_next_hit_belongs_to_its_own_word():
    waves, codes = channel(INTERVALS)
    waves, _ = logic_waves(waves, codes, output_delay=12e-9)
    result, records = logic_figures(waves)
    assert result["logic_word_errors"] == 0
    assert result["timestamp_errors"] == 0
    assert result["words_kept"] >= 3


def test_a_word_kept_in_the_hold_or_an_extra_output_is_a_word_error():
    waves, codes = channel(INTERVALS)
    waves, _ = logic_waves(waves, codes, extra_output=128e-9)
    result, _ = logic_figures(waves)
    assert result["logic_word_errors"] == 1


def test_a_word_read_after_the_hold_must_be_kept():
    waves, codes = channel(INTERVALS)
    waves, _ = logic_waves(waves, codes)
    times = np.asarray(waves["time"])
    waves["v(ts_valid)"] = list(np.where(times > 180e-9, waves["v(ts_valid)"], 0.0))
    result, _ = logic_figures(waves)
    assert result["logic_word_errors"] == 2 and result["words_kept"] == 2


def test_missing_logic_signal_fails():
    waves, codes = channel(INTERVALS)
    waves, _ = logic_waves(waves, codes)
    del waves["v(ts_valid)"]
    with pytest.raises(KeyError):
        logic_figures(waves)


def test_a_word_at_the_end_of_the_run_is_unjudged():
    waves, codes = channel(INTERVALS)
    waves, _ = logic_waves(waves, codes)
    records = channel_post.convert(waves, last_is_release=False)
    end = records[-1]["hit"] + records[-1]["ready"] + 5e-9
    keep = [k for k, when in enumerate(waves["time"]) if when <= end]
    waves = {name: [values[k] for k in keep] for name, values in waves.items()}
    result, _ = logic_figures(waves)
    assert result["words_unjudged"] == 1 and result["words_kept"] == 3 and result["logic_word_errors"] == 0
