import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sim import qcrit, strike_sweep  # noqa: E402

VDD = 1.8
STORED_ONE = {"q": 1, "qb": 0, "q2": 1, "q2b": 0}


def struck_case(stored=STORED_ONE):
    labels = {kind: "x_%s" % kind for kind in qcrit.DCK_NODES}
    return qcrit.Case("q2b stored 1", "isx", {labels[kind]: level for kind, level in stored.items()}, labels)


def levels(flipped_copies=(), stored=STORED_ONE):
    result = {}
    for copy, kinds in strike_sweep.COPIES:
        for kind in kinds:
            level = stored[kind] ^ int(copy in flipped_copies)
            result["x_%s" % kind] = 0.02 + (VDD - 0.05) * level
    return result


# outcome of one strike

def test_restored():
    assert strike_sweep.outcome(struck_case(), levels(), VDD) == "restored"


def test_one_copy_either_copy():
    assert strike_sweep.outcome(struck_case(), levels({"A"}), VDD) == "one_copy"
    assert strike_sweep.outcome(struck_case(), levels({"B"}), VDD) == "one_copy"


def test_both_copies():
    assert strike_sweep.outcome(struck_case(), levels({"A", "B"}), VDD) == "both_copies"


def test_read_against_the_stored_value():
    stored_zero = {kind: 1 - level for kind, level in STORED_ONE.items()}
    case = struck_case(stored_zero)
    assert strike_sweep.outcome(case, levels(stored=stored_zero), VDD) == "restored"
    assert strike_sweep.outcome(case, levels({"A", "B"}, stored_zero), VDD) == "both_copies"
    assert strike_sweep.outcome(case, levels({"A", "B"}), VDD) == "restored"


def test_missing_level_fails():
    after = levels()
    del after["x_q2"]
    with pytest.raises(strike_sweep.SweepError):
        strike_sweep.outcome(struck_case(), after, VDD)


@pytest.mark.parametrize("garbled", [float("nan"), float("inf"), None, "1.8", True])
def test_garbled_level_fails(garbled):
    after = levels()
    after["x_qb"] = garbled
    with pytest.raises(strike_sweep.SweepError):
        strike_sweep.outcome(struck_case(), after, VDD)


def test_unsettled_node_fails():
    after = levels()
    after["x_q"] = 0.9
    with pytest.raises(strike_sweep.SweepError):
        strike_sweep.outcome(struck_case(), after, VDD)


def test_copy_with_both_nodes_on_one_side_fails():
    after = levels()
    after["x_q2b"] = after["x_q2"]
    with pytest.raises(strike_sweep.SweepError):
        strike_sweep.outcome(struck_case(), after, VDD)


# summary of the corners

def printed(counts, strikes=None):
    lines = ["  qcrit q stored 1    44.702 fC"]
    total = 0
    for factor, row in zip(strike_sweep.FACTORS, counts):
        for name, count in zip(strike_sweep.OUTCOMES, row):
            lines.append("%s_%s = %d" % (name, strike_sweep.factor_tag(factor), count))
            total += count
    lines.append("strikes = %d" % (total if strikes is None else strikes))
    return "\n".join(lines) + "\n"


GOOD = [(0, 8, 0), (1, 7, 0), (0, 8, 0), (0, 6, 2)]


def test_counts_read_per_factor():
    counts = strike_sweep.corner_counts(strike_sweep.read_figures(printed(GOOD)), "tt")
    assert counts[1.5] == {"restored": 0, "one_copy": 8, "both_copies": 0}
    assert counts[3.0] == {"restored": 1, "one_copy": 7, "both_copies": 0}
    assert counts[20.0] == {"restored": 0, "one_copy": 6, "both_copies": 2}


def test_missing_count_fails():
    text = printed(GOOD).replace("both_copies_10 = 0\n", "")
    with pytest.raises(strike_sweep.SweepError):
        strike_sweep.corner_counts(strike_sweep.read_figures(text), "tt")


def test_garbled_count_fails():
    text = printed(GOOD).replace("one_copy_3 = 7", "one_copy_3 = seven")
    with pytest.raises(strike_sweep.SweepError):
        strike_sweep.corner_counts(strike_sweep.read_figures(text), "tt")


def test_counts_that_do_not_add_up_fail():
    with pytest.raises(strike_sweep.SweepError):
        strike_sweep.corner_counts(strike_sweep.read_figures(printed(GOOD, strikes=31)), "tt")


def test_summary_counts_double_flips_and_needs_every_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        folder = tmp_path / corner / "spec" / "strike_sweep" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(printed(GOOD))
    table, doubles = strike_sweep.summarize(str(tmp_path), ("tt", "ss_cold"))
    assert doubles == 4
    assert "| ss_cold | 20 | 0 | 6 | 2 |" in table
    with pytest.raises(strike_sweep.SweepError):
        strike_sweep.summarize(str(tmp_path), ("tt", "ff_hot"))
