import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import logic_power  # noqa: E402
import plot_power  # noqa: E402
import plot_sleep  # noqa: E402
import staircase  # noqa: E402


# STAIRCASE

def test_model_file_gives_codes_and_decisions(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text("1 done 8 16 480\n2 overrun 7 17 7500\n3 none 0 0 0\ndecisions 183\n")
    records, decisions = staircase.read_model(path, 3)
    assert [record["code"] for record in records] == [272, 241, None]
    assert [record["how"] for record in records] == ["done", "overrun", "none"]
    assert decisions == 183


@pytest.mark.parametrize("text", ["1 done 8 16 480\ndecisions 10\n",                    # a scan short
                                  "1 done 8 16 480\n2 done 8 x 480\ndecisions 10\n",     # garbled code
                                  "1 done 8 16 480\n2 done 16 0 480\ndecisions 10\n",    # coarse out of range
                                  "1 done 8 16 480\n2 done 8 16 480\n"])                 # no count
def test_model_file_that_is_short_or_garbled_fails(tmp_path, text):
    path = tmp_path / "model.txt"
    path.write_text(text)
    with pytest.raises(staircase.BenchError):
        staircase.read_model(path, 2)


def test_agreement_takes_the_largest_differences():
    transistors = [{"code": 272, "error": 0.5}, {"code": 241, "error": 1.41}, {"code": 303, "error": -0.4}]
    model = [{"code": 272}, {"code": 240}, {"code": 305}]
    assert staircase.agreement(transistors, model) == (2, 1.41)


def test_agreement_fails_on_a_missing_code():
    with pytest.raises(staircase.BenchError):
        staircase.agreement([{"code": None, "error": 0}], [{"code": 272}])
    with pytest.raises(staircase.BenchError):
        staircase.agreement([{"code": 272, "error": 0}], [])


# LOGIC POWER

VCD = """$timescale 1ns $end
$scope module logic_activity $end
$scope module model $end
$scope module u_gated $end
$scope module u_logic $end
$var wire 1 ! tick $end
$upscope $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
0!
#10
1!
#20
0!
#30
1!
#1000
"""


def test_clock_rises_counts_the_vcds_tick(tmp_path):
    path = tmp_path / "activity.vcd"
    path.write_text(VCD)
    rises, span = logic_power.clock_rises(path)
    assert rises == 2
    assert span == pytest.approx(1e-6)


def test_clock_rises_fails_without_the_port(tmp_path):
    path = tmp_path / "activity.vcd"
    path.write_text(VCD.replace(" tick ", " other "))
    with pytest.raises(logic_power.PowerError):
        logic_power.clock_rises(path)


REPORT = """unannotated 0
vcd 412
tick_activity 9.12e+02 0.5 vcd
Group                  Internal  Switching    Leakage      Total
Sequential             1.0e-09   0.0e+00    1.5e-08    1.6e-08
Combinational          1.0e-10   5.0e-11    2.2e-08    2.215e-08
Clock                  0.0e+00   0.0e+00    0.0e+00    0.0e+00
Macro                  0.0e+00   0.0e+00    0.0e+00    0.0e+00
Pad                    0.0e+00   0.0e+00    0.0e+00    0.0e+00
Total                  1.1e-09   5.0e-11    3.7e-08    3.815e-08
"""


def test_power_figures_split_leakage_and_switching():
    found = logic_power.power_figures(REPORT, spef=None)
    assert found["leakage"] == pytest.approx(3.7e-08)
    assert found["switching"] == pytest.approx(1.15e-09)


@pytest.mark.parametrize("old, new", [("unannotated 0", "unannotated 3"),                       # pins left out
                                      ("Clock                  0.0e+00", "Clock                  1.0e-06"),
                                      ("0.5 vcd", "0.5 clock"),                                 # tick from a clock
                                      ("Total                  1.1e-09", "Total                  9.1e-09")])
def test_power_figures_refuse_a_report_that_cannot_be_trusted(old, new):
    with pytest.raises(logic_power.PowerError):
        logic_power.power_figures(REPORT.replace(old, new), spef=None)


def test_power_plot_reads_each_figure_once(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("conversion_nw = 0.9753\nsleep_nw = 4.7437\nheader_off_nw = 0.6202\nrecharge_nw = 1.7714\n"
                    "logic_rail_nw = 0.2145\nlogic_leakage_nw = 0.0415\nlogic_switching_nw = 1.4174\n"
                    "average_nw = 9.784\n")
    assert plot_power.figures(path)["average_nw"] == 9.784
    path.write_text(path.read_text() + "sleep_nw = 4.4\n")
    with pytest.raises(ValueError):
        plot_power.figures(path)


SLEEP_LOG = """sleep_pad_frontend_na = 2.1959307200e-01
sleep_cdac_driver_na = 6.9008654700e-01
sleep_comparator_na = 2.4555570000e-01
sleep_delay_settle_na = 8.1457710000e-02
sleep_delay_short_na = 1.6471800000e-01
sleep_logic_power_na = 7.6691240000e-01
sleep_keep_na = 3.4227310000e-01
sleep_input_buffers_na = 2.7153020000e-01
sleep_isolation_na = 1.4381090000e+00
sleep_blocks_na = 4.2202357290e+00
"""


def test_sleep_plot_reads_each_block(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(SLEEP_LOG)
    found = plot_sleep.currents(path)
    assert found["isolation"] == pytest.approx(1.438109)
    assert found["delay_settle"] == pytest.approx(0.08145771)


@pytest.mark.parametrize("old, new", [("sleep_keep_na = 3.4227310000e-01\n", ""),            # a block missing
                                      ("sleep_keep_na = 3.42", "sleep_keep_na = x3.42"),       # garbled
                                      ("sleep_keep_na = 3.42", "sleep_keep_na = -3.42"),       # sign turned
                                      ("sleep_blocks_na = 4.22", "sleep_blocks_na = 8.44")])   # sum twice
def test_sleep_plot_refuses_a_log_that_cannot_be_trusted(tmp_path, old, new):
    path = tmp_path / "run.log"
    assert old in SLEEP_LOG
    path.write_text(SLEEP_LOG.replace(old, new))
    with pytest.raises(ValueError):
        plot_sleep.currents(path)
