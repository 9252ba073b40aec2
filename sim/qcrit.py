#!/usr/bin/env python3
"""Critical charge of the DCK cell and of the 11T-NOR reference at one corner.

The reference is bisected at minimum size for the ratio row, and again at copy A's sizes for ratio_same_size.

Every storage node and stored value of a cell is its own instance in one deck, each with its own strike
source, so one transient moves every bisection a step. Qcrit is the least charge that leaves any storage
node of the struck instance on the wrong side of mid-supply 2 ns after the strike; the cell's figure is the
least over its instances. One ngspice session per cell keeps the kit's models loaded across the bisection.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from sim.ngsession import NgSession, NgspiceError  # noqa: E402

# Strike pulse, double exponential from drain to bulk. Both time constants are assumptions of the bench,
# not measured for SKY130: 2 ps rise and 16 ps fall.
RISE_TAU = 2e-12
FALL_TAU = 16e-12

STRIKE_TIME = 100e-12
READ_DELAY = 2e-9
TIME_STEP = 1e-12
MAX_STEP = 2e-12

# Fixed bracket and step count: 0 to 200 fC in 14 halvings leaves 0.012 fC
BRACKET = (0.0, 200e-15)
ITERATIONS = 14

DCK_NODES = ("q", "qb", "q2", "q2b")
NOR_NODES = ("q", "qb")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZED_REFERENCE = os.path.join(ROOT, "benches", "nor11t_sized.spice")


class QcritError(RuntimeError):
    pass


class Case:
    """One struck node: the strike source, the node's level before the strike, and the storage nodes to watch."""

    def __init__(self, name, source, expected, labels=None):
        self.name = name
        self.source = source
        self.expected = dict(expected)
        self.labels = dict(labels or {})


def case_name(node, stored):
    return "%s stored %d" % (node, stored)


def peak_current(charge):
    # the integral of I0 (exp(-t/fall) - exp(-t/rise)) is I0 (fall - rise)
    return charge / (FALL_TAU - RISE_TAU)


def set_strike(session, case, charge):
    session.alter("@%s[exp]" % case.source,
                  [0.0, peak_current(charge), STRIKE_TIME, RISE_TAU, STRIKE_TIME, FALL_TAU])


def run_strikes(session, cases, charges, vdd, read_delay=READ_DELAY, steps=(TIME_STEP, MAX_STEP)):
    """Strike every case with its own charge; return, per case, the storage node levels read after the strike."""
    for case in cases:
        set_strike(session, case, charges[case.name])
    nodes = sorted({node for case in cases for node in case.expected})
    session.transient(steps[0], STRIKE_TIME + read_delay + 50e-12, steps[1], save=nodes)
    levels = session.values_at(nodes, [STRIKE_TIME - 5e-12, STRIKE_TIME + read_delay])
    result = {}
    for case in cases:
        for node, level in case.expected.items():
            before = levels[node][0]
            if abs(before - level * vdd) > 0.1 * vdd:
                raise QcritError("%s: node %s sits at %.3f V before the strike, not at its stored level"
                                 % (case.name, node, before))
        result[case.name] = {node: levels[node][1] for node in case.expected}
    return result


def flipped(case, after, vdd):
    return any((after[node] > vdd / 2) != bool(level) for node, level in case.expected.items())


def bisect(session, cases, vdd, bracket=BRACKET, iterations=ITERATIONS):
    """Qcrit of every case, bisected together. Returns {case name: (charge, node levels after that strike)}."""
    low = {case.name: bracket[0] for case in cases}
    high = {case.name: bracket[1] for case in cases}

    after_low = run_strikes(session, cases, low, vdd)
    after_high = run_strikes(session, cases, high, vdd)
    for case in cases:
        if flipped(case, after_low[case.name], vdd):
            raise QcritError("%s flips at the bottom of the bracket (%.3g fC)" % (case.name, bracket[0] * 1e15))
        if not flipped(case, after_high[case.name], vdd):
            raise QcritError("%s does not flip at the top of the bracket (%.3g fC)" % (case.name, bracket[1] * 1e15))
    final = dict(after_high)

    for _ in range(iterations):
        middle = {name: (low[name] + high[name]) / 2 for name in low}
        after = run_strikes(session, cases, middle, vdd)
        for case in cases:
            if flipped(case, after[case.name], vdd):
                high[case.name] = middle[case.name]
                final[case.name] = after[case.name]
            else:
                low[case.name] = middle[case.name]
    return {case.name: (high[case.name], final[case.name]) for case in cases}


def worst(results):
    """The case with the least Qcrit, as (name, charge, levels)."""
    name = min(results, key=lambda key: results[key][0])
    return name, results[name][0], results[name][1]


# Decks

def level_text(node, level):
    return "v(%s)=%s" % (node, "{vdd}" if level else "0")


def strike_source(name, node, level):
    # a node at VDD loses charge to VSS; a node at 0 takes it from the n-well at VDD
    if level:
        return "I%s %s 0 EXP(0 0 1 1 1 1)\n" % (name, node)
    return "I%s vdd %s EXP(0 0 1 1 1 1)\n" % (name, node)


def dck_deck(header, netlist, struck_nodes=DCK_NODES, held=True):
    cases = []
    body = ""
    for stored in (1, 0):
        levels = dict(q=stored, qb=1 - stored, q2=stored, q2b=1 - stored)
        for struck in struck_nodes:
            tag = "d%d%s" % (stored, struck)
            nodes = {node: "%s_%s" % (tag, node) for node in DCK_NODES}
            body += "X%s 0 vdd vdd 0 0 vdd %s vdd 0 dck_cell\n" % (tag, " ".join(nodes[n] for n in DCK_NODES))
            body += "Xi%s vdd %s 0 ignore_pd\n" % (tag, " ".join(nodes[n] for n in DCK_NODES))
            body += ".ic %s\n" % " ".join(level_text(nodes[n], levels[n]) for n in DCK_NODES)
            body += strike_source("s" + tag, nodes[struck], levels[struck])
            cases.append(Case(case_name(struck, stored), "is" + tag,
                              {nodes[n]: levels[n] for n in DCK_NODES}, nodes))

    if not held:
        return deck_text("dck_cell Qcrit", header, netlist, body), cases

    # held disagreements against agreed words, each on its own supply
    for tag, levels in (("held1", (0, 1, 1, 0)), ("held0", (1, 0, 0, 1)),
                        ("agreed1", (1, 0, 1, 0)), ("agreed0", (0, 1, 0, 1))):
        nodes = ["%s_%s" % (tag, node) for node in DCK_NODES]
        body += "V%s s%s 0 {vdd}\n" % (tag, tag)
        body += "X%s 0 vdd vdd 0 0 vdd %s s%s 0 dck_cell\n" % (tag, " ".join(nodes), tag)
        body += "Xi%s vdd %s 0 ignore_pd\n" % (tag, " ".join(nodes))
        body += ".ic %s\n" % " ".join(level_text(node, level) for node, level in zip(nodes, levels))
    return deck_text("dck_cell Qcrit", header, netlist, body), cases


def nor_deck(header, netlist, cell="nor11t_cell", extra=None):
    cases = []
    body = ".include %s\n" % extra if extra else ""
    for stored in (1, 0):
        levels = dict(q=stored, qb=1 - stored)
        for struck in NOR_NODES:
            tag = "n%d%s" % (stored, struck)
            nodes = {node: "x%s.%s" % (tag, node) for node in NOR_NODES}
            body += "X%s 0 vdd vdd 0 0 vdd vdd 0 %s\n" % (tag, cell)
            body += ".ic %s\n" % " ".join(level_text(nodes[n], levels[n]) for n in NOR_NODES)
            body += strike_source("s" + tag, nodes[struck], levels[struck])
            cases.append(Case(case_name(struck, stored), "is" + tag,
                              {nodes[n]: levels[n] for n in NOR_NODES}, nodes))
    return deck_text("%s Qcrit" % cell, header, netlist, body), cases


def deck_text(title, header, netlist, body):
    # Hold: WL low, bitlines at VDD, search lines low, ML high. Nothing switches in hold, so the ports are
    # tied to the rails rather than driven.
    return ("* %s\n.include %s\n.include %s\n\nVDD vdd 0 {vdd}\n\n%s\n.end\n" % (title, header, netlist, body))


def held_current(session):
    """Extra supply current of a held disagreement over an agreed word, in amperes, from a transient.

    The coupling gates and keepers draw it from the cell's own supply. The ignore stacks' current comes
    from ML, which is tied to the common supply, so it is not counted here.
    """
    session.transient(TIME_STEP * 10, 2e-9, 10e-12, save=["vheld1#branch", "vheld0#branch",
                                                         "vagreed1#branch", "vagreed0#branch"])
    times = [1.5e-9, 1.75e-9, 2e-9]
    currents = session.values_at(["vheld1#branch", "vheld0#branch", "vagreed1#branch", "vagreed0#branch"], times)
    drawn = {name: -sum(values) / len(values) for name, values in currents.items()}
    agreed = (drawn["vagreed1#branch"] + drawn["vagreed0#branch"]) / 2
    return max(drawn["vheld1#branch"], drawn["vheld0#branch"]) - agreed


def build_deck(kind, header, netlist, struck_nodes=DCK_NODES, held=True):
    if kind == "dck":
        return dck_deck(header, netlist, struck_nodes, held)
    if kind == "nor":
        return nor_deck(header, netlist)
    if kind == "nor_sized":
        if not os.path.isfile(SIZED_REFERENCE):
            raise QcritError("%s not found" % SIZED_REFERENCE)
        return nor_deck(header, netlist, "nor11t_sized", SIZED_REFERENCE)
    raise QcritError("no deck for %s" % kind)


def open_session(kind, header, netlist, workdir, struck_nodes=DCK_NODES, held=True):
    """Write one cell's deck into workdir and load it. Returns the session and the deck's cases."""
    deck, cases = build_deck(kind, header, netlist, struck_nodes, held)
    path = os.path.join(workdir, "qcrit_%s.sp" % kind)
    with open(path, "w") as handle:
        handle.write(deck)
    session = NgSession(log_path=os.path.join(workdir, "qcrit_%s.log" % kind))
    try:
        session.load(path)
    except NgspiceError:
        session.close()
        raise
    return session, cases


def measure(kind, header, netlist, vdd, workdir, struck_nodes=DCK_NODES, held=True):
    """Bisect every case of one cell. For the DCK cell, held also measures the current of a held disagreement."""
    session, cases = open_session(kind, header, netlist, workdir, struck_nodes, held)
    held_ua = None
    try:
        results = bisect(session, cases, vdd)
        if kind == "dck" and held:
            for case in cases:
                set_strike(session, case, 0.0)
            held_ua = held_current(session) * 1e6
    finally:
        session.close()
    return results, cases, held_ua


def signoff_inputs(tool, workdir):
    """The models header, cell netlist, supply and work folder that signoff hands a command bench."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as problem:
        sys.exit("%s: SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set (%s)" % (tool, problem))
    for path in (header, netlist):
        if not os.path.isfile(path):
            sys.exit("%s: %s not found" % (tool, path))
    return os.path.abspath(header), os.path.abspath(netlist), vdd, os.path.abspath(workdir)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    header, netlist, vdd, workdir = signoff_inputs("qcrit", args.workdir)

    try:
        dck, dck_cases, held = measure("dck", header, netlist, vdd, workdir)
        nor, nor_cases, _ = measure("nor", header, netlist, vdd, workdir)
        sized, sized_cases, _ = measure("nor_sized", header, netlist, vdd, workdir)
    except (NgspiceError, QcritError) as problem:
        sys.exit("qcrit: %s" % problem)

    dck_name, dck_charge, dck_levels = worst(dck)
    nor_name, nor_charge, nor_levels = worst(nor)
    _, sized_charge, _ = worst(sized)
    print("dck worst case: %s; reference worst case: %s" % (dck_name, nor_name))
    for case in dck_cases:
        print("  dck %-12s %7.3f fC" % (case.name, dck[case.name][0] * 1e15))
    for case in nor_cases:
        print("  nor %-12s %7.3f fC" % (case.name, nor[case.name][0] * 1e15))
    for case in sized_cases:
        print("  nor_sized %-12s %7.3f fC" % (case.name, sized[case.name][0] * 1e15))

    print("dck_fc = %.4f" % (dck_charge * 1e15))
    print("nor_fc = %.4f" % (nor_charge * 1e15))
    print("nor_sized_fc = %.4f" % (sized_charge * 1e15))
    print("ratio = %.4f" % (dck_charge / nor_charge))
    print("ratio_same_size = %.4f" % (dck_charge / sized_charge))
    dck_labels = next(case.labels for case in dck_cases if case.name == dck_name)
    for node in DCK_NODES:
        print("dck_final_%s_v = %.4f" % (node, dck_levels[dck_labels[node]]))
    nor_labels = next(case.labels for case in nor_cases if case.name == nor_name)
    for node in NOR_NODES:
        print("nor_final_%s_v = %.4f" % (node, nor_levels[nor_labels[node]]))
    print("held_ua = %.4f" % held)


if __name__ == "__main__":
    main()
