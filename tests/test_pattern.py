import pytest

from pastrit import pattern

VDD = 1.8
HALF = VDD / 2


def levels(trits, flagged=()):
    positive, negative, invalid = [], [], []
    for index, value in enumerate(trits):
        positive.append(VDD if value == 1 else 0.0)
        negative.append(VDD if value == -1 else 0.0)
        invalid.append(VDD if index in flagged else 0.0)
    return positive, negative, invalid


def test_generated_pattern_is_fixed_and_complete():
    first = pattern.generate(100, 31)
    assert first == pattern.generate(100, 31)
    assert first != pattern.generate(100, 32)
    assert {-1, 0, 1} == set(first)


def test_committed_pattern_matches_its_generator():
    assert pattern.read("tests/cases/pattern100.txt") == pattern.generate(pattern.COUNT, pattern.SEED)


def test_decode_reads_each_code():
    trits = [1, 0, -1, 1]
    assert pattern.decode(*levels(trits), HALF) == trits


def test_decode_swapped_outputs_give_the_opposite_sign():
    positive, negative, invalid = levels([1, -1])
    assert pattern.decode(negative, positive, invalid, HALF) == [-1, 1]


def test_flagged_and_both_high_are_not_trits():
    positive, negative, invalid = levels([1, 0, -1], flagged={1})
    negative[0] = VDD
    assert pattern.decode(positive, negative, invalid, HALF) == [None, None, -1]


def test_decode_rejects_outputs_of_unequal_length():
    positive, negative, invalid = levels([1, 0])
    with pytest.raises(ValueError):
        pattern.decode(positive, negative[:1], invalid, HALF)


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
