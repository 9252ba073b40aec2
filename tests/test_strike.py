import math
import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sim import strike  # noqa: E402

VDD = 1.8


def levels_for(word, flips=()):
    """Storage levels of row 15 holding word, with (bit, copy) pairs flipped."""
    after = {}
    for bit in range(strike.BITS):
        stored = (word >> bit) & 1
        for copy, names in (("A", ("q%d" % bit, "qb%d" % bit)), ("B", ("q2_%d" % bit, "q2b%d" % bit))):
            value = stored ^ int((bit, copy) in flips)
            after[names[0]] = VDD * value
            after[names[1]] = VDD * (1 - value)
    return after


def search(word=0xA5C3, bit=3, copy="A"):
    return strike.Search(0, word, bit, copy, True, 1e-9)


# plan

def test_plan_covers_bits_copies_values_and_times():
    searches = strike.plan()
    assert len(searches) == 40
    assert {s.bit for s in searches} == set(range(16))
    assert {s.copy for s in searches} == {"A", "B"}
    assert {s.stored for s in searches} == {0, 1}
    assert {s.node_high for s in searches} == {True, False}
    delays = [s.delay for s in searches]
    assert min(delays) == 0.0
    assert math.isclose(max(delays), 3e-9)
    for s in searches:
        assert bin(s.key ^ s.word).count("1") == 1
        assert (s.key >> s.bit) & 1 != s.stored


def test_struck_node_follows_stored_value():
    high_one = strike.Search(0, 0x0008, 3, "A", True, 0.0)
    assert high_one.struck_node() == ("q3", 1)
    low_one = strike.Search(0, 0x0008, 3, "B", False, 0.0)
    assert low_one.struck_node() == ("q2b3", 0)
    high_zero = strike.Search(0, 0x0000, 3, "B", True, 0.0)
    assert high_zero.struck_node() == ("q2b3", 1)
    low_zero = strike.Search(0, 0x0000, 3, "A", False, 0.0)
    assert low_zero.struck_node() == ("q3", 0)


# judge

def test_clean_miss_is_no_false_hit_and_unflipped():
    s = search()
    outcome = strike.judge(s, 0.05, 0.02, levels_for(s.word), VDD)
    assert outcome == {"hits": 0, "double": 0, "unflipped": 1, "other_flips": 0, "false_hit": 0}


def test_one_copy_flipped_is_safe():
    for copy in ("A", "B"):
        s = search(copy=copy)
        outcome = strike.judge(s, 0.0, 0.0, levels_for(s.word, {(3, copy)}), VDD)
        assert outcome["false_hit"] == 0
        assert outcome["unflipped"] == 0
        assert outcome["double"] == 0


def test_double_flip_counts_as_false_hit_even_without_a_hit():
    s = search()
    outcome = strike.judge(s, 0.0, 0.0, levels_for(s.word, {(3, "A"), (3, "B")}), VDD)
    assert outcome["double"] == 1
    assert outcome["false_hit"] == 1


def test_hit_in_either_search_is_a_false_hit():
    s = search()
    first = strike.judge(s, 1.7, 0.0, levels_for(s.word), VDD)
    second = strike.judge(s, 0.0, 1.7, levels_for(s.word), VDD)
    assert first["false_hit"] == 1 and first["hits"] == 1
    assert second["false_hit"] == 1 and second["hits"] == 1


def test_match_threshold_is_half_supply():
    s = search()
    assert strike.judge(s, 0.95, 0.0, levels_for(s.word), VDD)["hits"] == 1
    assert strike.judge(s, 0.85, 0.0, levels_for(s.word), VDD)["hits"] == 0


def test_flip_read_against_stored_value_of_each_polarity():
    # a zero stored in bit 2 of 0xA5C3 and a one in bit 0; flipping either copy is seen
    s = search(bit=2)
    assert strike.judge(s, 0.0, 0.0, levels_for(s.word, {(2, "A")}), VDD)["unflipped"] == 0
    s = search(bit=0)
    assert strike.judge(s, 0.0, 0.0, levels_for(s.word, {(0, "B")}), VDD)["unflipped"] == 0


def test_flip_of_another_bit_is_a_false_hit():
    s = search(bit=3)
    outcome = strike.judge(s, 0.0, 0.0, levels_for(s.word, {(7, "B")}), VDD)
    assert outcome["other_flips"] == 1
    assert outcome["false_hit"] == 1


def test_missing_node_fails():
    s = search()
    after = levels_for(s.word)
    del after["q2b5"]
    with pytest.raises(strike.StrikeError):
        strike.judge(s, 0.0, 0.0, after, VDD)


def test_garbled_samples_fail():
    s = search()
    with pytest.raises(strike.StrikeError):
        strike.judge(s, float("nan"), 0.0, levels_for(s.word), VDD)
    with pytest.raises(strike.StrikeError):
        strike.judge(s, 0.0, None, levels_for(s.word), VDD)
    after = levels_for(s.word)
    after["q3"] = float("nan")
    with pytest.raises(strike.StrikeError):
        strike.judge(s, 0.0, 0.0, after, VDD)


# strike charges

def test_struck_kind_names_the_qcrit_case():
    assert strike.Search(0, 0x0008, 3, "A", True, 0.0).struck_kind() == "q"
    assert strike.Search(0, 0x0008, 3, "A", False, 0.0).struck_kind() == "qb"
    assert strike.Search(0, 0x0000, 3, "B", True, 0.0).struck_kind() == "q2b"
    assert strike.Search(0, 0x0000, 3, "B", False, 0.0).struck_kind() == "q2"


def qcrit_results(order):
    charges = {"q stored 1": 45e-15, "q2b stored 1": 88e-15, "q2 stored 0": 86e-15}
    return {name: (charges[name], {}) for name in order}


def test_each_node_gets_its_own_qcrit():
    searches = [strike.Search(0, 0x0008, 3, "A", True, 0.0), strike.Search(1, 0x0008, 3, "B", False, 0.0),
                strike.Search(2, 0x0000, 3, "B", False, 0.0)]
    charges = strike.strike_charges(searches, qcrit_results(["q stored 1", "q2b stored 1", "q2 stored 0"]), 1.5, True)
    assert charges == pytest.approx({0: 67.5e-15, 1: 132e-15, 2: 129e-15})


def test_least_qcrit_in_either_order():
    searches = [strike.Search(0, 0x0008, 3, "B", False, 0.0)]
    for order in (["q stored 1", "q2b stored 1", "q2 stored 0"], ["q2 stored 0", "q2b stored 1", "q stored 1"]):
        charges = strike.strike_charges(searches, qcrit_results(order), 1.5, False)
        assert charges == pytest.approx({0: 67.5e-15})


def test_node_without_a_qcrit_fails():
    searches = [strike.Search(0, 0x0000, 3, "A", True, 0.0)]
    with pytest.raises(strike.StrikeError):
        strike.strike_charges(searches, qcrit_results(["q stored 1"]), 1.5, True)


def test_copy_split_keeps_every_search_once():
    searches = strike.plan()
    copy_a = [s.index for s in searches if s.copy == "A"]
    copy_b = [s.index for s in searches if s.copy == "B"]
    assert len(copy_a) == len(copy_b) == 20
    assert sorted(copy_a + copy_b) == list(range(40))
    assert {s.struck_kind() for s in searches if s.copy == "B"} == {"q2", "q2b"}
