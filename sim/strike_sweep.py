#!/usr/bin/env python3
"""Strikes on every storage node of the DCK cell at several multiples of that node's own Qcrit, at one corner.

The cells are the Qcrit bench's isolated instances, one for each struck node and stored value. After the
bisection, each factor is one transient that strikes every instance, and each instance is read once it has
settled: restored, one copy flipped (the ignore stacks then force a miss), or both copies flipped, which is a
silent wrong value and a design failure.

With --summary FOLDER it reads the runs that `make strike-sweep` leaves there, writes FOLDER/summary.md and
fails if any strike flipped both copies.
"""
import argparse
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sim import qcrit  # noqa: E402
from sim.ngsession import NgspiceError  # noqa: E402

FACTORS = (1.5, 3.0, 10.0, 20.0)
OUTCOMES = ("restored", "one_copy", "both_copies")
COPIES = (("A", ("q", "qb")), ("B", ("q2", "q2b")))
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot", "sf_hot")

# Large strikes hold the node at its junction clamp for longer, so we read later than the bisection does
SETTLE = 5e-9

# A node that is still this far from both rails has not settled, and the strike is not judged
SETTLED_SHARE = 0.25

# The largest strikes drive the struck node to its drain junction's breakdown, where ngspice can stop with a
# time step too small. Such a strike is run again with the next pair of steps, and fails the sweep only when
# every pair fails.
STEPS = ((1e-12, 2e-12), (1e-12, 5e-12), (0.1e-12, 1e-12))


class SweepError(RuntimeError):
    pass


def factor_tag(factor):
    return ("%g" % factor).replace(".", "p")


def outcome(case, levels, vdd):
    """restored, one_copy or both_copies, from the storage levels of one struck instance."""
    wrong_copies = 0
    for copy, kinds in COPIES:
        sides = []
        for kind in kinds:
            node = case.labels.get(kind)
            value = levels.get(node) if node else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SweepError("%s: no level for node %s" % (case.name, kind))
            if SETTLED_SHARE * vdd < value < (1 - SETTLED_SHARE) * vdd:
                raise SweepError("%s: node %s is at %.3f V, not settled" % (case.name, kind, value))
            sides.append((value > vdd / 2) != bool(case.expected[node]))
        if sides[0] != sides[1]:
            raise SweepError("%s: both nodes of copy %s sit on the same side" % (case.name, copy))
        wrong_copies += int(sides[0])
    return OUTCOMES[wrong_copies]


def strike_alone(session, cases, struck, charge, vdd):
    """Levels of one struck instance, the others idle, retried over STEPS when ngspice stops on its time step."""
    charges = {case.name: (charge if case is struck else 0.0) for case in cases}
    for steps in STEPS:
        try:
            return qcrit.run_strikes(session, cases, charges, vdd, SETTLE, steps)[struck.name]
        except NgspiceError as problem:
            if "too small" not in str(problem):
                raise
            failure = problem
    raise SweepError("%s at %.1f fC: no step pair converged (%s)" % (struck.name, charge * 1e15, failure))


def sweep(session, cases, vdd, factors=FACTORS):
    """Qcrit of every case, then every case struck at each factor. Returns (results, {factor: [(case, outcome)]})."""
    results = qcrit.bisect(session, cases, vdd)
    judged = {}
    for factor in factors:
        judged[factor] = []
        for case in cases:
            levels = strike_alone(session, cases, case, factor * results[case.name][0], vdd)
            judged[factor].append((case, outcome(case, levels, vdd)))
    return results, judged


def run(header, netlist, vdd, workdir):
    session, cases = qcrit.open_session("dck", header, netlist, workdir, held=False)
    try:
        results, judged = sweep(session, cases, vdd)
    finally:
        session.close()

    for case in cases:
        print("  qcrit %-12s %7.3f fC" % (case.name, results[case.name][0] * 1e15))
    for factor, pairs in judged.items():
        for case, result in pairs:
            print("  %5g x %-12s %8.2f fC: %s" % (factor, case.name, factor * results[case.name][0] * 1e15, result))
    for factor, pairs in judged.items():
        for name in OUTCOMES:
            print("%s_%s = %d" % (name, factor_tag(factor), sum(1 for _, result in pairs if result == name)))
    print("strikes = %d" % sum(len(pairs) for pairs in judged.values()))
    print("double_flips = %d" % sum(1 for pairs in judged.values() for _, result in pairs if result == "both_copies"))


# Summary of the five corners

def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def corner_counts(figures, corner):
    """{factor: {outcome: count}} from one corner's printed figures; every count must be there and add up."""
    counts = {}
    total = 0
    for factor in FACTORS:
        counts[factor] = {}
        for name in OUTCOMES:
            key = "%s_%s" % (name, factor_tag(factor))
            text = figures.get(key)
            if text is None or not re.fullmatch(r"\d+", text):
                raise SweepError("%s: figure %s is missing or not a count" % (corner, key))
            counts[factor][name] = int(text)
        total += sum(counts[factor].values())
    strikes = figures.get("strikes")
    if strikes is None or not re.fullmatch(r"\d+", strikes) or int(strikes) != total or total == 0:
        raise SweepError("%s: the outcomes do not add up to the strikes printed" % corner)
    return counts


def summary_table(counts_by_corner):
    lines = ["| Corner | Strike / own Qcrit | Restored | One copy flipped | Both copies flipped |",
             "|---|---|---|---|---|"]
    for corner, counts in counts_by_corner.items():
        for factor in FACTORS:
            row = counts[factor]
            lines.append("| %s | %g | %d | %d | %d |" % (corner, factor, row["restored"], row["one_copy"],
                                                         row["both_copies"]))
    return "\n".join(lines) + "\n"


def summarize(folder, corners=CORNERS):
    """The table of every corner's run under folder, and the number of double flips in it."""
    counts = {}
    for corner in corners:
        logs = glob.glob(os.path.join(folder, corner, "**", "command.log"), recursive=True)
        if len(logs) != 1:
            raise SweepError("%s: expected one run log under %s, found %d" % (corner, folder, len(logs)))
        with open(logs[0]) as handle:
            counts[corner] = corner_counts(read_figures(handle.read()), corner)
    doubles = sum(row["both_copies"] for corner in counts.values() for row in corner.values())
    return summary_table(counts), doubles


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--summary", metavar="FOLDER")
    args = parser.parse_args()

    if args.summary:
        try:
            table, doubles = summarize(args.summary)
            with open(os.path.join(args.summary, "summary.md"), "w") as handle:
                handle.write(table)
        except (OSError, SweepError) as problem:
            sys.exit("strike sweep: %s" % problem)
        sys.stdout.write(table)
        if doubles:
            sys.exit("strike sweep: %d strikes flipped both copies" % doubles)
        return

    header, netlist, vdd, workdir = qcrit.signoff_inputs("strike sweep", args.workdir)
    try:
        run(header, netlist, vdd, workdir)
    except (NgspiceError, qcrit.QcritError, SweepError) as problem:
        sys.exit("strike sweep: %s" % problem)


if __name__ == "__main__":
    main()
