#!/usr/bin/env python3
"""Struck Hamming-distance-one searches on row 15 at one corner.

We first find the DCK cell's own Qcrit at the corner, then run 40 searches whose key differs from the stored
word in one bit. Each search strikes that bit in one copy with 1.5 times the Qcrit during evaluate, then
precharges and searches again with the same key. A hit in either search, or a bit whose two copies both end
on the wrong value, is a false hit: the second search is there because a strike after the matchline has
tripped could leave an agreed wrong bit that only a later search shows.

With --per-node, each strike is scaled from the Qcrit of its own node and stored value instead of the cell's
least, so that every strike flips its copy; --copy keeps the searches that strike one copy.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sim import qcrit  # noqa: E402
from sim.ngsession import NgSession, NgspiceError  # noqa: E402

BITS = 16
SEARCHES = 40
STRIKE_FACTOR = 1.5
WORD = 0xA5C3

PERIOD = 10e-9
HALF = 5e-9
SL_GAP = 0.2e-9
EDGE = 0.1e-9
SETUP = 0.1e-9
STRIKE_WINDOW = 3e-9
STOP = 2 * PERIOD + 0.5e-9
TIME_STEP = 20e-12
MAX_STEP = 100e-12

# Time points forced around the strike, so that a coarse step elsewhere still integrates the 16 ps pulse
STRIKE_MARKS = [1e-12 * t for t in (0, 1, 2, 3, 4, 5, 6, 8, 10, 12, 14, 16, 19, 22, 26, 30, 35, 40, 48, 56, 64,
                                     80, 100, 120, 150, 200)]


class StrikeError(RuntimeError):
    pass


class Search:
    def __init__(self, index, word, bit, copy, node_high, delay):
        self.index = index
        self.word = word
        self.bit = bit
        self.copy = copy
        self.node_high = node_high
        self.delay = delay

    @property
    def stored(self):
        return (self.word >> self.bit) & 1

    @property
    def key(self):
        return self.word ^ (1 << self.bit)

    def struck_kind(self):
        """The struck node of the cell, as the Qcrit bench names it: q, qb, q2 or q2b."""
        kinds = ("q", "qb") if self.copy == "A" else ("q2", "q2b")
        return kinds[0] if bool(self.stored) == bool(self.node_high) else kinds[1]

    def struck_node(self):
        """The node of the struck copy that sits high (node_high) or low, e.g. ('q2b3', 1)."""
        kind = self.struck_kind()
        name = {"q": "q%d", "qb": "qb%d", "q2": "q2_%d", "q2b": "q2b%d"}[kind] % self.bit
        level = self.stored if kind in ("q", "q2") else 1 - self.stored
        return name, level


def plan(count=SEARCHES, word=WORD):
    """The searches: half on the word and half on its complement, every bit, both copies, both strike
    polarities, strike times spread over the first 3 ns of evaluate."""
    searches = []
    half = count // 2
    for index in range(count):
        stored_word = word if index < half else (~word) & 0xFFFF
        position = index % half
        bit = (index * 5) % BITS
        copy = "A" if index % 2 == 0 else "B"
        node_high = (index // 2) % 2 == 0
        delay = STRIKE_WINDOW * position / max(half - 1, 1)
        searches.append(Search(index, stored_word, bit, copy, node_high, delay))
    return searches


def judge(search, first_match, second_match, after, vdd):
    """Outcome of one struck search from the sampled levels.

    after holds the levels of every q, qb, q2_, q2b node of row 15 at the end of the second search."""
    for value in (first_match, second_match):
        if value is None or value != value:
            raise StrikeError("search %d: a match sample is missing" % search.index)
    half = vdd / 2
    copy_a_wrong = copy_b_wrong = False
    others = 0
    for bit in range(BITS):
        stored = (search.word >> bit) & 1
        names = ("q%d" % bit, "qb%d" % bit, "q2_%d" % bit, "q2b%d" % bit)
        levels = []
        for name in names:
            if name not in after or after[name] != after[name]:
                raise StrikeError("search %d: no level for node %s" % (search.index, name))
            levels.append(after[name] > half)
        a_wrong = levels[0] != bool(stored) or levels[1] == bool(stored)
        b_wrong = levels[2] != bool(stored) or levels[3] == bool(stored)
        if bit == search.bit:
            copy_a_wrong, copy_b_wrong = a_wrong, b_wrong
        elif a_wrong or b_wrong:
            others += 1
    hits = int(first_match > half) + int(second_match > half)
    double = copy_a_wrong and copy_b_wrong
    return {
        "hits": hits,
        "double": int(double),
        "unflipped": int(not copy_a_wrong and not copy_b_wrong),
        "other_flips": others,
        "false_hit": int(hits > 0 or double or others > 0),
    }


# Deck

def storage_nodes():
    nodes = []
    for bit in range(BITS):
        nodes += ["q%d" % bit, "qb%d" % bit, "q2_%d" % bit, "q2b%d" % bit]
    return nodes


def deck_text(root, header, netlist, word):
    lines = ["* row 15 struck searches",
             ".include %s" % header,
             ".include %s" % netlist,
             ".include %s/netlist/cam_row.spice" % root,
             ".include %s/netlist/row15.spice" % root,
             ".include %s/benches/fixtures.spice" % root,
             "",
             "VDDA vdda 0 {vdd}",
             "VDDD vddd 0 {vdd}"]
    ports = ["pre_n", "wl_in"] + ["sl_in%d" % b for b in range(BITS)] + ["slb_in%d" % b for b in range(BITS)]
    ports += ["wd%d" % b for b in range(BITS)] + ["csel%d" % b for b in range(BITS)]
    lines.append("X15 %s match vdda vddd 0 row15" % " ".join(ports))
    lines.append("Xcapture match vddd 0 bench_load")

    # controller outputs: two search cycles; the search lines are enabled per run
    width = HALF - EDGE
    lines.append("Vpre_n pre_n_src 0 PULSE(0 {vdd} %g %g %g %g %g)" % (HALF, EDGE, EDGE, width, PERIOD))
    lines.append("Xdrv_pre_n pre_n_src pre_n vddd 0 bench_drv")
    for line in ["sl_in%d" % b for b in range(BITS)] + ["slb_in%d" % b for b in range(BITS)]:
        lines.append("V%s %s_src 0 PULSE(0 0 %g %g %g %g %g)"
                     % (line, line, HALF + SL_GAP, EDGE, EDGE, width - SL_GAP, PERIOD))
        lines.append("Xdrv_%s %s_src %s vddd 0 bench_drv" % (line, line, line))
    for line in ["wl_in"] + ["wd%d" % b for b in range(BITS)] + ["csel%d" % b for b in range(BITS)]:
        lines.append("V%s %s 0 0" % (line, line))

    # breakpoints for the strike, moved with it
    lines.append("Vmark mark 0 PWL(%s)" % " ".join("%g %d" % (t + 1e-9, i % 2) for i, t in enumerate(STRIKE_MARKS)))

    # one idle strike source on every storage node
    for bit in range(BITS):
        stored = (word >> bit) & 1
        for name, level in (("q%d" % bit, stored), ("qb%d" % bit, 1 - stored),
                            ("q2_%d" % bit, stored), ("q2b%d" % bit, 1 - stored)):
            node = "x15.xrow.%s" % name
            if level:
                lines.append("Is_%s %s 0 EXP(0 0 1 1 1 1)" % (name, node))
            else:
                lines.append("Is_%s vdda %s EXP(0 0 1 1 1 1)" % (name, node))

    ic = []
    for bit in range(BITS):
        stored = (word >> bit) & 1
        ic += ["v(x15.xrow.q%d)={%d*vdd}" % (bit, stored), "v(x15.xrow.qb%d)={%d*vdd}" % (bit, 1 - stored),
               "v(x15.xrow.q2_%d)={%d*vdd}" % (bit, stored), "v(x15.xrow.q2b%d)={%d*vdd}" % (bit, 1 - stored)]
    for start in range(0, len(ic), 4):
        lines.append(".ic " + " ".join(ic[start:start + 4]))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def set_key(session, key, vdd):
    for bit in range(BITS):
        value = (key >> bit) & 1
        width = HALF - EDGE - SL_GAP
        for line, on in (("vsl_in%d" % bit, value), ("vslb_in%d" % bit, 1 - value)):
            session.alter("@%s[pulse]" % line,
                          [0.0, vdd if on else 0.0, HALF + SL_GAP, EDGE, EDGE, width, PERIOD])


def set_strike(session, node, charge, time):
    session.alter("@is_%s[exp]" % node,
                  [0.0, qcrit.peak_current(charge), time, qcrit.RISE_TAU, time, qcrit.FALL_TAU])
    marks = []
    for index, offset in enumerate(STRIKE_MARKS):
        marks += [time + offset, index % 2]
    session.alter("@vmark[pwl]", marks)


def strike_charges(searches, results, factor, per_node):
    """Charge of each search's strike, by search index, from the Qcrit bench's results."""
    if per_node:
        charges = {}
        for search in searches:
            name = qcrit.case_name(search.struck_kind(), search.stored)
            if name not in results:
                raise StrikeError("no Qcrit for %s" % name)
            charges[search.index] = factor * results[name][0]
        return charges
    _, least, _ = qcrit.worst(results)
    return {search.index: factor * least for search in searches}


def run_word(root, header, netlist, vdd, workdir, word, searches, charges):
    path = os.path.join(workdir, "strike_%04x.sp" % word)
    with open(path, "w") as handle:
        handle.write(deck_text(root, header, netlist, word))
    session = NgSession(log_path=os.path.join(workdir, "strike_%04x.log" % word))
    outcomes = []
    try:
        session.load(path)
        nodes = storage_nodes()
        saved = ["match"] + ["x15.xrow.%s" % node for node in nodes]
        for search in searches:
            node, _ = search.struck_node()
            set_key(session, search.key, vdd)
            set_strike(session, node, charges[search.index], HALF + search.delay)
            session.transient(TIME_STEP, STOP, MAX_STEP, save=saved)
            samples = session.values_at(["match"], [PERIOD - SETUP, 2 * PERIOD - SETUP])["match"]
            levels = session.values_at(["x15.xrow.%s" % n for n in nodes], [STOP - 0.1e-9])
            after = {n: levels["x15.xrow.%s" % n][0] for n in nodes}
            outcome = judge(search, samples[0], samples[1], after, vdd)
            outcomes.append((search, outcome))
            set_strike(session, node, 0.0, HALF)
    finally:
        session.close()
    return outcomes


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--searches", type=int, default=SEARCHES)
    parser.add_argument("--factor", type=float, default=STRIKE_FACTOR)
    parser.add_argument("--copy", choices=("A", "B"))
    parser.add_argument("--per-node", action="store_true")
    args = parser.parse_args()
    header, netlist, vdd, workdir = qcrit.signoff_inputs("strike", args.workdir)
    root = os.getcwd()

    searches = [search for search in plan(args.searches) if args.copy in (None, search.copy)]
    if not searches:
        sys.exit("strike: no searches to run")
    if args.per_node:
        # only the struck copy's nodes need a bisection, and the held current is not needed
        struck = [node for node in qcrit.DCK_NODES if node in {search.struck_kind() for search in searches}]
    else:
        struck = qcrit.DCK_NODES

    try:
        results, _, _ = qcrit.measure("dck", header, netlist, vdd, workdir, struck, held=False)
        charges = strike_charges(searches, results, args.factor, args.per_node)
        outcomes = []
        for word in sorted({search.word for search in searches}, reverse=True):
            subset = [search for search in searches if search.word == word]
            outcomes += run_word(root, header, netlist, vdd, workdir, word, subset, charges)
    except (NgspiceError, qcrit.QcritError, StrikeError) as problem:
        sys.exit("strike: %s" % problem)

    for search, outcome in sorted(outcomes, key=lambda pair: pair[0].index):
        node, level = search.struck_node()
        print("  search %2d word %04x bit %2d copy %s node %-5s at %d, +%.2f ns, %6.2f fC: hits %d double %d "
              "unflipped %d others %d" % (search.index, search.word, search.bit, search.copy, node, level,
                                           search.delay * 1e9, charges[search.index] * 1e15, outcome["hits"],
                                           outcome["double"], outcome["unflipped"], outcome["other_flips"]))
    if args.per_node:
        for name in sorted(results):
            print("  qcrit %-12s %7.3f fC" % (name, results[name][0] * 1e15))
    else:
        _, least, _ = qcrit.worst(results)
        print("dck_fc = %.4f" % (least * 1e15))
    print("strike_fc = %.4f" % (min(charges.values()) * 1e15))
    if args.per_node:
        print("strike_max_fc = %.4f" % (max(charges.values()) * 1e15))
    print("searches = %d" % len(outcomes))
    print("false_hits = %d" % sum(outcome["false_hit"] for _, outcome in outcomes))
    print("double_flips = %d" % sum(outcome["double"] for _, outcome in outcomes))
    print("unflipped = %d" % sum(outcome["unflipped"] for _, outcome in outcomes))


if __name__ == "__main__":
    main()
