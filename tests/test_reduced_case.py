import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "comparator_metastable.sp"
KIT_START_UP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def configured_options():
    text = (ROOT / "signoff" / "suctrak.toml").read_text()
    found = re.search(r'(?m)^options = "([^"]*)"', text)
    assert found, "signoff/suctrak.toml has no [spice] options line"
    return found[1]


FROZEN = "comparator_without_latch_capacitors.sp"


def run_case(folder, options, ceiling, comparator=None):
    """Runs the reduced case with the given options and step ceiling, and returns its log. The case
    holds the comparator of its time; comparator names another netlist to put in its place."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert KIT_START_UP.is_file(), f"{KIT_START_UP} is missing"
    (folder / ".spiceinit").write_text(KIT_START_UP.read_text() + f"\nset num_threads=1\noption {options}\n")
    deck = CASE.read_text()
    assert f".include {FROZEN}" in deck
    deck = deck.replace(f".include {FROZEN}", f".include {comparator or CASE.parent / FROZEN}")
    deck = deck.replace("tran 10n 20.05u 0 100n", f"tran 10n 20.05u 0 {ceiling}")
    assert f"0 {ceiling}" in deck
    (folder / "case.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    return result.stdout + result.stderr


def test_reduced_case_stops_under_the_old_options(tmp_path):
    log = run_case(tmp_path, "method=gear reltol=1e-4 xtrtol=7", "100n")
    stop = re.search(r"Timestep too small; time = (\S+),", log)
    assert stop, "the reduced case no longer stops under xtrtol=7; the design notes claim that it does"
    assert float(stop[1]) == pytest.approx(15.35e-6, abs=0.01e-6)


def test_reduced_case_runs_through_under_the_configured_options(tmp_path):
    log = run_case(tmp_path, configured_options(), "2n")
    assert "Timestep too small" not in log
    assert "No. of Data Rows" in log


def test_comparator_of_this_revision_runs_through_under_the_old_options(tmp_path):
    log = run_case(tmp_path, "method=gear reltol=1e-4 xtrtol=7", "100n", ROOT / "cells" / "comparator.sp")
    assert "Timestep too small" not in log
    assert "No. of Data Rows" in log
