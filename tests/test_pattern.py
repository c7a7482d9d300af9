import pytest

from pastrit import pattern


def test_generated_pattern_is_fixed_and_complete():
    first = pattern.generate(100, 31)
    assert first == pattern.generate(100, 31)
    assert first != pattern.generate(100, 32)
    assert {-1, 0, 1} == set(first)


def test_committed_pattern_matches_its_generator():
    assert pattern.read("tests/cases/pattern100.txt") == pattern.generate(pattern.COUNT, pattern.SEED)


def test_errors_at_the_right_latency():
    sent = [1, 0, -1, -1, 1]
    received = [None, None] + sent
    assert pattern.count_errors(sent, received, 2) == (5, 0)
    assert pattern.count_errors(sent, received, 1)[1] > 0
    assert pattern.best_latency(sent, received, 4) == 2


def test_wrong_flagged_and_missing_answers_count():
    sent = [1, 0, -1, 1]
    received = [1, None, 1]
    assert pattern.count_errors(sent, received, 0) == (4, 3)


def test_all_zero_answers_are_not_a_pass():
    sent = pattern.generate(100, 31)
    assert pattern.count_errors(sent, [0] * 110, 2)[1] == 100 - sent.count(0)


def test_garbled_pattern_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("1\n2\n")
    with pytest.raises(ValueError):
        pattern.read(str(path))
    path.write_text("# nothing\n")
    with pytest.raises(ValueError):
        pattern.read(str(path))
