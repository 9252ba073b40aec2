import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PLOTS = os.path.join(ROOT, "scripts", "plots.tcl")
CASES = os.path.join(ROOT, "tests", "cases")


def tcl(script):
    """Runs script after sourcing the plot script's readers; returns (exit code, stdout, stderr)."""
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh not found")
    done = subprocess.run(["tclsh"], input="source {%s}\n%s\n" % (PLOTS, script),
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout.strip(), done.stderr


def run_folder(tmp_path, files):
    """A run folder holding the named case files under the names signoff gives them."""
    folder = tmp_path / "run"
    folder.mkdir()
    for case, name in files.items():
        shutil.copy(os.path.join(CASES, case), folder / name)
    return str(folder)


def wave(tmp_path, rows, vectors=3, edit=None):
    lines = []
    for row in range(rows):
        time = row * 1e-11
        lines.append("  ".join("%.6e %.6e" % (time, 0.01 * row + vector) for vector in range(vectors)))
    if edit:
        edit(lines)
    path = tmp_path / "wave.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# waveforms

def test_wave_accepted(tmp_path):
    path = wave(tmp_path, 120)
    code, out, _ = tcl("puts [check_wave {%s} 3]" % path)
    assert code == 0 and out == path


def test_wave_with_other_vector_count_fails(tmp_path):
    code, _, err = tcl("check_wave {%s} 2" % wave(tmp_path, 120))
    assert code == 1 and "columns" in err


def test_wave_with_short_row_fails(tmp_path):
    def cut(lines):
        lines[50] = lines[50].rsplit(" ", 1)[0]
    code, _, err = tcl("check_wave {%s} 3" % wave(tmp_path, 120, edit=cut))
    assert code == 1 and "row 51" in err


def test_wave_with_text_fails(tmp_path):
    def garble(lines):
        lines[10] = lines[10].replace("e", "x", 1)
    code, _, _ = tcl("check_wave {%s} 3" % wave(tmp_path, 120, edit=garble))
    assert code == 1


def test_wave_with_falling_time_fails(tmp_path):
    def swap(lines):
        lines[20], lines[21] = lines[21], lines[20]
    code, _, err = tcl("check_wave {%s} 3" % wave(tmp_path, 120, edit=swap))
    assert code == 1 and "time" in err


def test_short_wave_fails(tmp_path):
    code, _, _ = tcl("check_wave {%s} 3" % wave(tmp_path, 20))
    assert code == 1


def test_missing_wave_fails(tmp_path):
    code, _, err = tcl("check_wave {%s} 3" % (tmp_path / "none.txt"))
    assert code == 1 and "not found" in err


# measured values

def test_measured_picks_its_own_name(tmp_path):
    folder = run_folder(tmp_path, {"plots_miss_run.log": "run.log"})
    code, out, _ = tcl("puts [measured {%s} tres0]\nputs [measured {%s} tres1]" % (folder, folder))
    assert code == 0 and out.split() == ["1.100000e-09", "1.400000e-09"]


def test_measured_time(tmp_path):
    folder = run_folder(tmp_path, {"plots_bounce_run.log": "run.log"})
    code, out, _ = tcl("puts [measured {%s} low_down]\nputs [measured_at {%s} low_down]" % (folder, folder))
    assert code == 0 and out.split() == ["5.000000e-01", "8.000000e-09"]


def test_measured_missing_fails(tmp_path):
    folder = run_folder(tmp_path, {"plots_miss_run.log": "run.log"})
    code, _, err = tcl("measured {%s} low_down" % folder)
    assert code == 1 and "low_down" in err


# per-node Qcrit and the strike sweep

def test_qcrit_lines(tmp_path):
    folder = run_folder(tmp_path, {"plots_qcrit.log": "command.log"})
    code, out, _ = tcl("puts [llength [qcrit_lines {%s} dck]]\nputs [lindex [qcrit_lines {%s} dck] 0]\n"
                       "puts [lindex [qcrit_lines {%s} nor_sized] 3]" % (folder, folder, folder))
    assert code == 0
    count, first, last = out.splitlines()
    assert count == "8"
    assert first.split() == ["q", "1", "62.244"]
    assert last.split() == ["qb", "0", "24.634"]


def test_qcrit_negative_fails(tmp_path):
    folder = run_folder(tmp_path, {"plots_qcrit_garbled.log": "command.log"})
    code, _, err = tcl("qcrit_lines {%s} dck" % folder)
    assert code == 1 and "q2 stored 0" in err


def test_sweep_lines(tmp_path):
    folder = run_folder(tmp_path, {"plots_sweep.log": "command.log"})
    code, out, _ = tcl("set lines [sweep_lines {%s}]\nputs [llength $lines]\nputs [lindex $lines end]" % folder)
    assert code == 0
    count, last = out.splitlines()
    assert count == "32"
    assert last.split() == ["20", "q2b", "0", "2423.83", "one_copy"]


def test_sweep_unknown_outcome_fails(tmp_path):
    folder = run_folder(tmp_path, {"plots_sweep_garbled.log": "command.log"})
    code, _, err = tcl("sweep_lines {%s}" % folder)
    assert code == 1 and "garbled" in err


def test_sweep_without_strikes_fails(tmp_path):
    folder = run_folder(tmp_path, {"plots_qcrit.log": "command.log"})
    code, _, err = tcl("sweep_lines {%s}" % folder)
    assert code == 1 and "no strikes" in err


def test_node_level_follows_the_stored_value():
    code, out, _ = tcl("puts [node_label q 1]\nputs [node_label qb 1]\nputs [node_label q2b 0]")
    assert code == 0 and out.splitlines() == ["Q at 1", "QB at 0", "Q2B at 1"]


# netlist kind

def test_netlist_kind(tmp_path):
    folder = run_folder(tmp_path, {"plots_cells.spice": "cells.spice"})
    code, out, _ = tcl("puts [run_netlist {%s}]" % folder)
    assert code == 0 and out == "extracted ml_sense; schematic decap, wl_driver"


def test_missing_run_fails(tmp_path):
    code, _, err = tcl("run_folder {%s} miss tt" % tmp_path)
    assert code == 1 and "found 0" in err
