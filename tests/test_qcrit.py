import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sim import qcrit  # noqa: E402
from sim.ngsession import NgSession, NgspiceError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
VDD = 1.8


def mim(width, length):
    return 2e-15 * (width + 0.15) * (length + 0.15)


SMALL = mim(1.85, 1.85)
LARGE = mim(2.7, 2.7)


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    folder = tmp_path_factory.mktemp("qcrit")
    deck = folder / "caps.sp"
    deck.write_text(
        "* lone capacitors\n"
        ".lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
        ".include %s\n%s%s%s.end\n" % (
            os.environ["PDK_ROOT"], os.path.join(CASES, "qcrit_lone_caps.sp"),
            qcrit.strike_source("sdsmall", "small", 1),
            qcrit.strike_source("sdlarge", "large", 1),
            qcrit.strike_source("sdlow", "low", 0)))
    active = NgSession(log_path=str(folder / "caps.log"))
    active.load(str(deck))
    yield active
    active.close()


def case(node, level):
    return qcrit.Case(node, "isd" + node, {node: level})


def test_lone_capacitor_gives_half_its_charge(session):
    results = qcrit.bisect(session, [case("small", 1), case("low", 0)], VDD, iterations=10)
    for name in ("small", "low"):
        assert results[name][0] == pytest.approx(SMALL * VDD / 2, rel=0.05)


def test_worst_node_in_both_orders(session):
    for order in (["small", "large"], ["large", "small"]):
        results = qcrit.bisect(session, [case(name, 1) for name in order], VDD, iterations=10)
        name, charge, _ = qcrit.worst(results)
        assert name == "small"
        assert charge == pytest.approx(SMALL * VDD / 2, rel=0.05)
        assert results["large"][0] == pytest.approx(LARGE * VDD / 2, rel=0.05)


def test_bracket_without_a_flip_fails(session):
    with pytest.raises(qcrit.QcritError):
        qcrit.bisect(session, [case("large", 1)], VDD, bracket=(0.0, 5e-15), iterations=2)


def test_missing_vector_fails(session):
    session.transient(1e-12, 50e-12)
    with pytest.raises(NgspiceError):
        session.values_at(["nowhere"], [10e-12])


def run_bench(tmp_path, header, netlist):
    env = dict(os.environ, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_VDD="1.8",
               SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "sim", "qcrit.py")], env=env,
                          capture_output=True, text=True, timeout=120)


def test_garbled_deck_fails(tmp_path):
    garbled = os.path.join(CASES, "qcrit_garbled.sp")
    result = run_bench(tmp_path, garbled, garbled)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_input_fails(tmp_path):
    result = run_bench(tmp_path, str(tmp_path / "absent.spice"), str(tmp_path / "absent.spice"))
    assert result.returncode != 0
    assert "=" not in result.stdout


# sized reference against the schematics it copies

def schematic_sizes(cell):
    with open(os.path.join(ROOT, "xschem", "%s.sch" % cell)) as handle:
        text = handle.read()
    sizes = {}
    for name, width, length in re.findall(r"name=(\w+)\s+(?:model=\w+\s+)?W=([\d.]+)\s+L=([\d.]+)", text):
        sizes[name] = (float(width), float(length))
    return sizes


def sized_reference_sizes():
    sizes = {}
    with open(qcrit.SIZED_REFERENCE) as handle:
        for line in handle:
            device = re.match(r"^X(\w+) ", line)
            if device:
                width = re.search(r"\bW=([\d.]+)", line)
                length = re.search(r"\bL=([\d.]+)", line)
                sizes[device.group(1)] = (float(width.group(1)), float(length.group(1)))
    return sizes


def test_sized_reference_has_copy_a_sizes_and_storage_wiring():
    copy_a = schematic_sizes("dck_cell")
    sized = sized_reference_sizes()
    pairs = {"MP1": "MPA1", "MP2": "MPA2", "MN1": "MNA1", "MN2": "MNA2", "MA1": "MXA1", "MA2": "MXA2",
             "MT1N": "MT1N", "MT1P": "MT1P", "MT2N": "MT2N", "MT2P": "MT2P", "MPD": "MPD"}
    for device, original in pairs.items():
        assert sized[device] == copy_a[original], device
    # about 3 fF of wiring on each storage node, as the drawn reference carries
    for load in ("CQ", "CQB"):
        width, length = sized[load]
        assert 2.5 < 2.0 * (width + 0.15) * (length + 0.15) < 3.5, load
    assert len(sized) == len(pairs) + 2
