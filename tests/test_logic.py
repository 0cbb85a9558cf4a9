import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import leakage  # noqa: E402
import logic  # noqa: E402

LIBERTY = """library (fake) {
  leakage_power_unit : "1pW";
  cell ("inv_a") {
    area : 5.4;
    cell_leakage_power : 63.0;
  }
  cell ("flop_b") {
    cell_leakage_power : 510.0;
    pin (Q) { direction : output; }
  }
  cell ("fill_c") {
    area : 1.8;
  }
}
"""

STAT = """
=== suctrak_logic ===
      189 2.34E+03 cells
       27 1.32E+03   sg13g2_flop_b
        3   16.330   sg13g2_inv_a
"""


# LIBERTY AND REPORT

def test_leakage_of_each_cell_in_watts():
    leakage_of = leakage.cell_leakage(LIBERTY)
    assert leakage_of == {"inv_a": pytest.approx(63e-12), "flop_b": pytest.approx(510e-12)}


def test_leakage_unit_scales():
    leakage_of = leakage.cell_leakage(LIBERTY.replace("1pW", "1nW"))
    assert leakage_of["inv_a"] == pytest.approx(63e-9)


def test_counts_and_total_of_a_report():
    counts = leakage.cell_counts(STAT)
    assert counts == {"sg13g2_flop_b": 27, "sg13g2_inv_a": 3}
    liberty = {"sg13g2_" + name: value for name, value in leakage.cell_leakage(LIBERTY).items()}
    assert leakage.total_leakage(counts, liberty) == pytest.approx(27 * 510e-12 + 3 * 63e-12)


def test_a_cell_without_leakage_fails():
    liberty = {"sg13g2_flop_b": 510e-12}
    with pytest.raises(leakage.SynthesisError, match="inv_a"):
        leakage.total_leakage(leakage.cell_counts(STAT), liberty)


@pytest.mark.parametrize("text", ["", "=== suctrak_logic ===\n  no cells here\n"])
def test_a_report_without_cells_fails(text):
    with pytest.raises(leakage.SynthesisError):
        leakage.cell_counts(text)


@pytest.mark.parametrize("text", ["library (x) { cell (a) { cell_leakage_power : 1; } }",
                                  'library (x) { leakage_power_unit : "1furlong"; }'])
def test_a_liberty_without_unit_or_cells_fails(text):
    with pytest.raises(leakage.SynthesisError):
        leakage.cell_leakage(text)


# BENCH FIGURES

def test_a_figure_is_read_once():
    assert logic.figure("checks = 12\nfailures = 3\n", "failures") == 3


@pytest.mark.parametrize("text", ["checks = 12\n", "failures = 1\nfailures = 1\n", "failures = many\n"])
def test_a_missing_repeated_or_garbled_figure_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


# RESET TEST

def reset_test(rtl, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed")
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, rtl), str(ROOT / "benches" / "logic_reset.sv")],
                   check=True, capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=60).stdout
    return int(re.search(r"(?m)^unknown_outputs = (\d+)$", text)[1])


def test_the_reset_test_passes_the_logic(tmp_path):
    assert reset_test([ROOT / name for name in leakage.RTL], tmp_path) == 0


def test_the_reset_test_finds_a_register_without_reset(tmp_path):
    for name in leakage.RTL:
        shutil.copy(ROOT / name, tmp_path)
    counter = tmp_path / "counter.sv"
    text = counter.read_text()
    assert "      coarse <= 4'd8;\n" in text
    counter.write_text(text.replace("      coarse <= 4'd8;\n", ""))
    assert reset_test([tmp_path / Path(name).name for name in leakage.RTL], tmp_path) >= 4
