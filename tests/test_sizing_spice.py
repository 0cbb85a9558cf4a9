import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import delay  # noqa: E402
import spice  # noqa: E402

TABLE = """ v-sweep        @n.xmn0.nsg13_lv_nmos[ids] @n.xmn0.nsg13_lv_nmos[gm]
 0.0000000e+00  1.5436400e-11  4.1566120e-10
 1.0000000e-02  1.9842120e-11  5.3394500e-10
 2.0000000e-02  2.5504310e-11  6.8587030e-10
"""


# WRDATA TABLES

def test_reads_a_known_table(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(TABLE)
    header, rows = spice.read_table(path, 3, min_rows=3)
    assert header == ["v-sweep", "@n.xmn0.nsg13_lv_nmos[ids]", "@n.xmn0.nsg13_lv_nmos[gm]"]
    assert rows[1] == [0.01, 1.984212e-11, 5.3394500e-10]
    assert len(rows) == 3


@pytest.mark.parametrize("line", [
    " 3.0000000e-02  3.2e-11",
    " 3.0000000e-02  3.2e-11  8.8e-10  1.0e-3",
    " 3.0000000e-02  3.2e-1#  8.8e-10",
    " 3.0000000e-02  nan  8.8e-10",
])
def test_garbled_line_fails(tmp_path, line):
    path = tmp_path / "sweep.dat"
    path.write_text(TABLE + line + "\n")
    with pytest.raises(spice.SizingError, match="line 5"):
        spice.read_table(path, 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spice.SizingError, match="wrote no"):
        spice.read_table(tmp_path / "sweep.dat", 3)


def test_short_table_fails(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(TABLE)
    with pytest.raises(spice.SizingError, match="expected at least 4 rows"):
        spice.read_table(path, 3, min_rows=4)


# MOS LINE

def test_mos_line_has_the_junctions_of_the_cells():
    line = spice.mos("drv", "pmos", "zbot", "pull_b", "vref", "vref", 12, 0.13)
    assert line == ("XMdrv zbot pull_b vref vref sg13_lv_pmos w=12u l=0.13u ng=1 m=1 "
                    "ad=4.08p as=4.08p pd=24.68u ps=24.68u")


def test_mos_line_keeps_junctions_of_the_whole_width_across_fingers():
    line = spice.mos("inp", "pmos", "dip", "inp", "tail", "tail", 32, 0.25, fingers=8, multiplier=2)
    assert "w=32u l=0.25u ng=8 m=2 ad=10.88p as=10.88p pd=64.68u ps=64.68u" in line


# DELAY MEASURES

def test_delay_figures_are_read_from_the_log():
    log = "Doing analysis at TEMP = 27\nrise_settle0 = 1.578010e-07\nfall_settle0 = 6.08e-10\n"
    assert delay.read_figures(log, ["rise_settle0", "fall_settle0"]) == {"rise_settle0": 1.57801e-07,
                                                                         "fall_settle0": 6.08e-10}
    with pytest.raises(spice.SizingError, match="no value for fall_settle1"):
        delay.read_figures(log, ["rise_settle0", "fall_settle1"])
