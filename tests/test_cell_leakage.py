import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cell_leakage  # noqa: E402
import leakage  # noqa: E402
import logic_power  # noqa: E402

LIBERTY = """library (test) {
  capacitive_load_unit (1,pf);
  cell ("sg13g2_nand2_1") {
    cell_leakage_power : 81.0;
    pin (Y) { direction : "output"; function : "!(A*B)"; }
    pin (A) { direction : "input"; capacitance : 0.0030; }
    pin (B) { direction : "input"; capacitance : 0.0029; }
  }
  cell ("sg13g2_tiehi") {
    cell_leakage_power : 58.0;
    pin (L_HI) { direction : "output"; function : "1"; }
  }
}
"""


# CELL VIEWS

def test_input_pins_leave_out_the_outputs():
    assert cell_leakage.input_pins(LIBERTY, "sg13g2_nand2_1") == ["A", "B"]
    assert cell_leakage.input_pins(LIBERTY, "sg13g2_tiehi") == []


def test_a_cell_missing_from_the_liberty_fails():
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.input_pins(LIBERTY, "sg13g2_nor2_1")


def test_every_input_vector_once():
    assert len(cell_leakage.vectors(["A", "B", "C"])) == 8
    assert len(set(cell_leakage.vectors(["A", "B", "C"]))) == 8
    assert cell_leakage.vectors([]) == [()]
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.vectors([f"A{k}" for k in range(cell_leakage.MAX_INPUTS + 1)])


def test_input_capacitance_sums_the_inputs_in_farads():
    found = leakage.input_capacitance(LIBERTY)
    assert found["sg13g2_nand2_1"] == pytest.approx(5.9e-15)
    assert found["sg13g2_tiehi"] == 0


# READING AND SCALING

def test_powers_are_read_for_every_cell():
    text = "leak sg13g2_nand2_1 8.1E-11\nleak sg13g2_tiehi 5.8e-11\n"
    assert cell_leakage.read_powers(text, ["sg13g2_nand2_1", "sg13g2_tiehi"]) == {
        "sg13g2_nand2_1": 8.1e-11, "sg13g2_tiehi": 5.8e-11}


@pytest.mark.parametrize("text", ["leak sg13g2_nand2_1 8.1E-11\n",                              # a cell missing
                                  "leak sg13g2_nand2_1 8.1E-11\nleak sg13g2_tiehi -5.8e-11\n",   # not a leakage
                                  "leak sg13g2_nand2_1 8.1E-11\nleak sg13g2_tiehi nan\n"])       # garbled
def test_a_short_or_garbled_run_fails(text):
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.read_powers(text, ["sg13g2_nand2_1", "sg13g2_tiehi"])


def test_each_cell_scales_by_its_own_ratio():
    counts = {"a": 2, "b": 3}
    liberty = {"a": 100e-12, "b": 10e-12}
    reference = {"a": 1.0, "b": 4.0}
    corner = {"a": 2.0, "b": 1.0}
    # 2 x 100 pW x 2 + 3 x 10 pW x 0.25, and not the mean ratio over the sum
    assert cell_leakage.corner_leakage(counts, liberty, reference, corner) == pytest.approx(407.5e-12)
    assert cell_leakage.corner_leakage(counts, liberty, corner, reference) == pytest.approx(2 * 100e-12 * 0.5 + 3 * 10e-12 * 4)
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.corner_leakage({"c": 1, **counts}, liberty, reference, corner)


# AGAINST THE KIT

def test_a_cell_at_the_liberty_conditions_matches_the_liberty(tmp_path):
    # The kit's nand2_1 holds four states of 43 to 165 pW, and its Liberty gives their mean.
    cells = ["sg13g2_nand2_1", "sg13g2_tiehi"]
    simulated = cell_leakage.simulate(cells, cell_leakage.LIBERTY_CONDITIONS, tmp_path, "liberty")
    liberty = leakage.cell_leakage(leakage.liberty_path("typical").read_text())
    assert simulated["sg13g2_nand2_1"] == pytest.approx(liberty["sg13g2_nand2_1"], rel=0.05)
    assert simulated["sg13g2_tiehi"] == pytest.approx(liberty["sg13g2_tiehi"], rel=0.02)


# RAIL CAPACITANCE

SPEF = """*SPEF "IEEE 1481-1998"
*T_UNIT 1 NS
*C_UNIT 1 PF
*D_NET *1 0.002
*END
*D_NET *2 0.0015
*END
"""


def test_rail_capacitance_adds_wires_and_pins(tmp_path):
    path = tmp_path / "routed.spef"
    path.write_text(SPEF)
    found = logic_power.rail_capacitance(path, {"sg13g2_nand2_1": 10}, LIBERTY)
    assert found == pytest.approx(3.5e-15 + 10 * 5.9e-15)
    path.write_text(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert logic_power.rail_capacitance(path, {"sg13g2_nand2_1": 10}, LIBERTY) == pytest.approx(3.5e-18 + 10 * 5.9e-15)


def test_rail_capacitance_fails_without_units_or_pins(tmp_path):
    path = tmp_path / "routed.spef"
    path.write_text(SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(logic_power.PowerError):
        logic_power.rail_capacitance(path, {"sg13g2_nand2_1": 1}, LIBERTY)
    path.write_text(SPEF)
    with pytest.raises(logic_power.PowerError):
        logic_power.rail_capacitance(path, {"sg13g2_nor2_1": 1}, LIBERTY)
