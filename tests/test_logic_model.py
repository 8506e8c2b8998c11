import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import logic_bench  # noqa: E402
import logic_model as model  # noqa: E402


@pytest.mark.parametrize("coarse, fine, expected", [(0, 1, 163839), (1, 43, 163837), (1, 40, 0), (4095, 0, 163800),
                                                    (2, 5, 75), (0, 0, 0)])
def test_timestamp_wraps_on_a_negative_difference(coarse, fine, expected):
    assert model.timestamp(coarse, fine) == expected


def test_two_adjacent_bubbles_give_the_exact_code():
    word = model.thermometer(20, (18, 19, 20, 21))
    assert word == 0b1100111111111111111111
    assert model.encode(word) == (20, False)


def test_one_bubble_next_to_the_transition():
    assert model.encode(model.thermometer(31, (30, 31))) == (31, False)


def test_far_bubble_moves_the_count_by_one():
    assert model.encode(model.thermometer(30, (5,))) == (29, False)


def test_all_zeros_is_code_zero_and_only_all_ones_overflows():
    assert model.encode(0) == (0, False)
    assert model.encode((1 << 48) - 1) == (48, True)
    assert model.encode((1 << 48) - 2) == (47, False)


def test_word_wider_than_the_line_fails():
    with pytest.raises(model.ModelError):
        model.encode(1 << 48)


def test_gray_code_known_answers():
    assert model.gray_to_binary(0b100000000000) == 4095
    assert model.gray_to_binary(0b100000000001) == 4094
    assert model.binary_to_gray(1) == 1 and model.binary_to_gray(2) == 3
    assert all(model.gray_to_binary(model.binary_to_gray(value)) == value for value in range(4096))


def test_hold_end_drops_the_64th_read_and_keeps_the_65th():
    plan, end = model.word_cases()
    model.simulate(plan.words, plan.resets, end)
    releases = [high for _, high in plan.resets]
    reads = {}
    for word in plan.words:
        release = max(high for high in releases if high < word.hit)
        reads[(word.read_at - model.clock_edge(model.next_clock_edge(release))) // 2000 + 1] = word.fate
    assert reads[64] == "drop"
    assert reads[65] == "keep"


def test_reset_before_the_read_loses_the_word():
    word = model.Word(200, 800, model.thermometer(12))
    resets = [(0, 3300), (word.valid + 1500, word.valid + 11500)]
    outputs, _ = model.simulate([word], resets, word.valid + 40000)
    assert outputs == [] and word.fate == "lost" and not word.acked


def test_committed_vectors_match_the_generator(tmp_path):
    model.write_all(tmp_path)
    for name in ("logic_words.txt", "logic_resets.txt"):
        assert (tmp_path / name).read_text() == (ROOT / "tests" / "cases" / name).read_text()


def test_garbled_vector_file_fails_to_read(tmp_path):
    lines = (ROOT / "tests" / "cases" / "logic_words.txt").read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("word "))
    lines[index] = lines[index].rsplit(" ", 2)[0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_vectors(garbled)


def test_parse_rejects_an_unknown_line_and_a_missing_figure():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("words = 3\nfailures = 0\nunknown_outputs = 0\nsomething else\n", "words")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse("words = 3\nfailures = 0\n", "words")
    figures, listed = logic_bench.parse("miss: word 4 was not acked\nwords = 3\nfailures = 1\n"
                                        "unknown_outputs = 0\n", "words")
    assert figures["failures"] == 1 and listed == ["words: miss: word 4 was not acked"]


def test_bench_fails_on_a_garbled_vector_file(tmp_path, monkeypatch):
    text = (ROOT / "tests" / "cases" / "logic_words.txt").read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("word ", "word x", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic_bench, "RUNS", {"words": garbled})
    with pytest.raises(logic_bench.BenchError):
        logic_bench.main()


def test_bench_fails_on_a_missing_vector_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setattr(logic_bench, "RUNS", {"words": ROOT / "tests" / "cases" / "logic_none.txt"})
    with pytest.raises(logic_bench.BenchError):
        logic_bench.main()
