import bisect
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity  # noqa: E402

FULL = linearity.FULL_SCALE
LSB = 44e-15
STEP = LSB / 8


# SYNTHETIC SWEEPS
# Transitions sit halfway between sweep points, so the bench finds each of them exactly.

def ideal():
    return [math.nan] + [code * LSB + STEP / 2 for code in range(1, FULL + 1)]


def widened(code, extra):
    """Code `code` made wider by `extra` LSB, every transition above it moved up."""
    edges = ideal()
    return edges[:code + 1] + [edge + extra * LSB for edge in edges[code + 1:]]


def lines(edges, direction):
    points = range(-16, 8 * (FULL + 8))
    if direction == "down":
        points = reversed(points)
    found = []
    for point in points:
        difference = point * STEP
        code = bisect.bisect_left(edges, difference, 1) - 1
        found.append(f"{direction} {difference:.9e} {code} done")
    return found


def sweep_file(folder, up, down, down_first=False):
    parts = [lines(down, "down"), lines(up, "up")] if down_first else [lines(up, "up"), lines(down, "down")]
    path = folder / "sweep.txt"
    path.write_text("\n".join(parts[0] + parts[1]) + "\n")
    return path


def figures_of(folder, up, down, down_first=False):
    return linearity.figures(linearity.read_sweep(sweep_file(folder, up, down, down_first)))


def expected(edges):
    lsb = (edges[FULL] - edges[1]) / (FULL - 1)
    dnl = [(edges[code + 1] - edges[code]) / lsb - 1 for code in range(1, FULL)]
    inl = [(edges[code] - edges[1]) / lsb - (code - 1) for code in range(1, FULL + 1)]
    return dnl, inl


# DNL AND INL

def test_ideal_staircase_is_linear(tmp_path):
    found = figures_of(tmp_path, ideal(), ideal())
    assert found["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert found["lsb_ff"] == pytest.approx(44.0, rel=1e-9)
    assert found["span_pf"] == pytest.approx(542 * 0.044, rel=1e-9)
    assert found["reversals"] == 0


def test_wide_code_gives_half_an_lsb_there_and_the_step_in_inl(tmp_path):
    edges = widened(200, 0.5)
    points = linearity.read_sweep(sweep_file(tmp_path, edges, ideal()))["up"]
    lsb, dnl, inl = linearity.linearity(linearity.transitions(points, "up")[0])
    assert lsb == pytest.approx(LSB * (1 + 0.5 / 542), rel=1e-9, abs=0)
    assert dnl[200 - 1] == pytest.approx(1.5 / (1 + 0.5 / 542) - 1, abs=1e-9)
    assert dnl[200 - 1] == pytest.approx(0.5, abs=2e-3)
    assert dnl[199 - 1] == pytest.approx(1 / (1 + 0.5 / 542) - 1, abs=1e-9)
    assert inl[200 - 1] == pytest.approx(199 / (1 + 0.5 / 542) - 199, abs=1e-9)
    assert inl[201 - 1] == pytest.approx(200.5 / (1 + 0.5 / 542) - 200, abs=1e-9)
    assert inl[201 - 1] == pytest.approx(0.5 - 200 * 0.5 / 542, abs=1e-3)
    assert inl[0] == 0 and inl[FULL - 1] == pytest.approx(0, abs=1e-9)
    found = linearity.figures(linearity.read_sweep(tmp_path / "sweep.txt"))
    assert found["dnl_lsb"] == pytest.approx(max(map(abs, expected(edges)[0])), abs=1e-9)
    assert found["inl_lsb"] == pytest.approx(max(map(abs, expected(edges)[1])), abs=1e-9)


def test_missing_code_gives_minus_one(tmp_path):
    edges = widened(300, -1.0)
    points = linearity.read_sweep(sweep_file(tmp_path, ideal(), edges))["down"]
    _, dnl, _ = linearity.linearity(linearity.transitions(points, "down")[0])
    assert dnl[300 - 1] == pytest.approx(-1, abs=1e-9)
    assert figures_of(tmp_path, ideal(), edges)["dnl_lsb"] == pytest.approx(1, abs=1e-9)


@pytest.mark.parametrize("down_first", [False, True])
def test_worst_of_either_direction(tmp_path, down_first):
    small, large = widened(100, 0.25), widened(400, -0.75)
    one = figures_of(tmp_path, small, large, down_first)
    other = figures_of(tmp_path, large, small, down_first)
    assert one["dnl_lsb"] == other["dnl_lsb"] == pytest.approx(max(map(abs, expected(large)[0])), abs=1e-9)
    assert one["dnl_lsb"] == pytest.approx(0.75, abs=2e-3)
    assert one["inl_lsb"] == other["inl_lsb"] == pytest.approx(max(map(abs, expected(large)[1])), abs=1e-9)
    assert one["inl_lsb"] > max(map(abs, expected(small)[1])) + 0.2


def test_each_direction_keeps_its_own_transitions(tmp_path):
    up = ideal()
    down = [edge - LSB for edge in ideal()]
    sweeps = linearity.read_sweep(sweep_file(tmp_path, up, down))
    assert linearity.transitions(sweeps["up"], "up")[0][1] == pytest.approx(up[1], abs=1e-24)
    assert linearity.transitions(sweeps["down"], "down")[0][1] == pytest.approx(down[1], abs=1e-24)
    assert linearity.figures(sweeps)["dnl_lsb"] == pytest.approx(0, abs=1e-9)


def test_step_against_the_sweep_is_counted_and_the_first_crossing_kept():
    codes = list(range(10)) + [8, 9] + list(range(10, FULL + 1))
    walk = [(index * STEP, code) for index, code in enumerate(codes)]
    edges, reversals = linearity.transitions(walk, "up")
    assert reversals == 1
    assert edges[9] == pytest.approx(8.5 * STEP, abs=1e-24)
    assert edges[10] == pytest.approx(11.5 * STEP, abs=1e-24)


# SWEEP FILE

def good_sweep(tmp_path):
    return sweep_file(tmp_path, ideal(), ideal()).read_text().splitlines()


@pytest.mark.parametrize("line", [
    "up 1.0e-12 5", "sideways 1.0e-12 5 done", "up 1.0e-12 5 finished", "up one 5 done",
    "up 1.0e-12 5.5 done", "up 1.0e-12 -1 done", "up 1.0e-12 544 done", "up 1.0e-12 5 done extra",
])
def test_garbled_line_fails(tmp_path, line):
    text = good_sweep(tmp_path)
    text[len(text) // 4] = line
    (tmp_path / "sweep.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(linearity.BenchError):
        linearity.read_sweep(tmp_path / "sweep.txt")


def test_overrun_fails(tmp_path):
    text = good_sweep(tmp_path)
    text[100] = text[100].replace(" done", " overrun")
    (tmp_path / "sweep.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(linearity.BenchError, match="overrun"):
        linearity.read_sweep(tmp_path / "sweep.txt")


def test_missing_or_empty_sweep_fails(tmp_path):
    with pytest.raises(linearity.BenchError):
        linearity.read_sweep(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(linearity.BenchError):
        linearity.read_sweep(tmp_path / "empty.txt")
    up_only = [line for line in good_sweep(tmp_path) if line.startswith("up")]
    (tmp_path / "up.txt").write_text("\n".join(up_only) + "\n")
    with pytest.raises(linearity.BenchError, match="down"):
        linearity.read_sweep(tmp_path / "up.txt")


def test_sweep_that_misses_an_end_fails(tmp_path):
    low = [line for line in good_sweep(tmp_path) if int(line.split()[2]) >= 1]
    (tmp_path / "low.txt").write_text("\n".join(low) + "\n")
    with pytest.raises(linearity.BenchError, match="codes 0 and 1"):
        linearity.figures(linearity.read_sweep(tmp_path / "low.txt"))
    high = [line for line in good_sweep(tmp_path) if int(line.split()[2]) < FULL]
    (tmp_path / "high.txt").write_text("\n".join(high) + "\n")
    with pytest.raises(linearity.BenchError, match="542 and 543"):
        linearity.figures(linearity.read_sweep(tmp_path / "high.txt"))


def test_difference_out_of_order_fails(tmp_path):
    text = good_sweep(tmp_path)
    text[20], text[21] = text[21], text[20]
    (tmp_path / "sweep.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(linearity.BenchError, match="one way"):
        linearity.read_sweep(tmp_path / "sweep.txt")


def test_falling_transfer_fails(tmp_path):
    up = [f"up {k * STEP:.9e} {FULL - k} done" for k in range(FULL + 1)]
    down = [f"down {k * STEP:.9e} {FULL - k} done" for k in reversed(range(FULL + 1))]
    (tmp_path / "sweep.txt").write_text("\n".join(up + down) + "\n")
    with pytest.raises(linearity.BenchError):
        linearity.figures(linearity.read_sweep(tmp_path / "sweep.txt"))


# MODEL PARAMETERS

def measured():
    """Capacitances of a known array: fine unit 10 fF, coarse unit 320 fF, unequal sides and parasitics."""
    values = {}
    for side, scale in ((1, 1.0), (2, 1.01)):
        values |= {f"fine{side}_{bit}": scale * 10e-15 * 2 ** bit for bit in range(6)}
        values |= {f"coarse{side}_{bit}": scale * 320e-15 * 2 ** bit for bit in range(4)}
        values[f"fine_top{side}"] = scale * 630e-15 + side * 40e-15
        values[f"coarse_top{side}"] = scale * 4800e-15 + side * 3e-15
        values[f"cz{side}"] = 9.2e-12 + side * 1e-15
        values[f"pad{side}_total"] = values[f"cz{side}"] + side * 100e-15
    values["comparator_inp"], values["comparator_inn"] = 29e-15, 31e-15
    return values


def test_parasitic_collects_everything_that_is_not_switched():
    values = linearity.model_parameters(measured(), 1.0, -1.5e-3)
    assert values["cp1"] == pytest.approx(100e-15 + 29e-15 + 40e-15 + 3e-15, rel=1e-9, abs=0)
    assert values["cp2"] == pytest.approx(200e-15 + 31e-15 + 80e-15 + 6e-15, rel=1e-9, abs=0)
    assert values["cz2"] == pytest.approx(9.202e-12, rel=1e-12, abs=0)
    assert values["fine2_5"] == pytest.approx(1.01 * 320e-15, rel=1e-12, abs=0)
    assert values["coarse1_3"] == pytest.approx(2560e-15, rel=1e-12, abs=0)
    assert values["offset"] == -1.5e-3 and values["vref"] == 1.0
    assert values["settle_ns"] == 71.1 and values["short_ns"] == 6.8 and values["decide_ns"] == 2.2
    assert linearity.coarse_to_fine(values) == pytest.approx(32, rel=1e-12)


def test_negative_parasitic_fails():
    values = measured()
    values["pad1_total"] = values["cz1"] - 300e-15
    with pytest.raises(linearity.BenchError, match="pad 1"):
        linearity.model_parameters(values, 1.0, 0.0)


def test_parameter_file_holds_every_name_once(tmp_path):
    values = linearity.model_parameters(measured(), 0.95, 2.5e-3)
    path = tmp_path / "model.params"
    linearity.write_parameters(path, values, "written by a test")
    text = path.read_text().splitlines()
    assert text[0] == "# written by a test"
    pairs = [line.split(" = ") for line in text[1:]]
    assert [name for name, _ in pairs] == linearity.PARAMETERS
    assert len(linearity.PARAMETERS) == 29
    read = {name: float(value) for name, value in pairs}
    for name in linearity.PARAMETERS:
        assert read[name] == pytest.approx(values[name], rel=1e-9, abs=0)
    assert read["vref"] == 0.95 and read["offset"] == 2.5e-3


@pytest.mark.parametrize("change", ["missing", "extra", "nan"])
def test_parameter_file_refuses_incomplete_values(tmp_path, change):
    values = linearity.model_parameters(measured(), 1.0, 0.0)
    if change == "missing":
        del values["coarse2_3"]
    elif change == "extra":
        values["gain"] = 1.0
    else:
        values["cp2"] = math.nan
    with pytest.raises(linearity.BenchError):
        linearity.write_parameters(tmp_path / "model.params", values, "test")
    assert not (tmp_path / "model.params").exists()


# NGSPICE LOGS

def capacitance_log(values, skip=None, cz2=None):
    text = ["Circuit: linearity bench", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for name, value in values.items():
        if name != skip:
            text.append(f"{name} = {cz2 if name == 'cz2' and cz2 else f'{value:.10e}'}")
    return "\n".join(text)


def test_capacitances_are_read_from_the_log():
    values = measured()
    found = linearity.capacitances(capacitance_log(values))
    assert found == pytest.approx(values, rel=1e-9, abs=0)


@pytest.mark.parametrize("skip, cz2", [("fine1_0", None), (None, "nan"), (None, "-9.2e-12"), (None, "0.0"), (None, "failed")])
def test_missing_or_bad_capacitance_fails(skip, cz2):
    with pytest.raises(linearity.BenchError):
        linearity.capacitances(capacitance_log(measured(), skip, cz2))


def offset_log(low, high, trials=None, undecided=0, wrong_ends=0):
    trials = linearity.OFFSET_TRIALS + 2 if trials is None else trials
    return "\n".join([
        "tran14.trial_difference = -1.9e-03", "p_end = 1.2", "n_end = 1e-7",
        f"trials = {trials:.10e}", f"undecided = {undecided:.10e}", f"wrong_ends = {wrong_ends:.10e}",
        f"const.offset_low = {low:.10e}", f"offset_high = {high:.10e}"])


def test_offset_is_the_middle_of_the_last_interval():
    assert linearity.offset(offset_log(-1.931e-3, -1.925e-3)) == pytest.approx(-1.928e-3, abs=1e-12)
    assert linearity.offset(offset_log(2.000e-3, 2.006e-3)) == pytest.approx(2.003e-3, abs=1e-12)


@pytest.mark.parametrize("case", [
    {"low": -2e-3, "high": -1.98e-3}, {"low": 1e-3, "high": 1e-3}, {"low": 0, "high": 5e-6, "trials": 3},
    {"low": 0, "high": 5e-6, "undecided": 1}, {"low": 0, "high": 5e-6, "wrong_ends": 1},
])
def test_offset_search_that_did_not_close_fails(case):
    with pytest.raises(linearity.BenchError):
        linearity.offset(offset_log(**case))


def test_offset_log_without_its_result_fails():
    with pytest.raises(linearity.BenchError):
        linearity.offset("\n".join(offset_log(0, 5e-6).splitlines()[:-1]))


def test_offset_resolution_reaches_ten_microvolts():
    assert 2 * linearity.OFFSET_RANGE / 2 ** linearity.OFFSET_TRIALS <= 1e-5


# DECKS

def test_capacitance_deck_excites_each_source_alone():
    deck = linearity.capacitance_deck("/header.spice", "/cells.spice")
    assert '.include "/header.spice"' in deck and '.include "/cells.spice"' in deck
    raised = [line.split()[1] for line in deck.splitlines() if line.startswith("alter") and line.endswith("= 1")]
    cleared = [line.split()[1] for line in deck.splitlines() if line.startswith("alter") and line.endswith("= 0")]
    assert raised == cleared and len(raised) == len(set(raised)) == 29
    names = [name for _, measures in linearity.capacitance_plan() for name, *_ in measures]
    assert len(names) == len(set(names)) == 30
    for source, measures in linearity.capacitance_plan():
        for name, meter, sign in measures:
            assert sign == (-1 if meter == source else 1), name


def test_offset_deck_centres_the_pads_on_the_common_mode():
    deck = linearity.offset_deck("/header.spice", "/cells.spice")
    assert "{0.49*vref + difference/2}" in deck and "{0.49*vref - difference/2}" in deck
    assert "Xcomparator inp inn clock outp outn" in deck
    assert "tran 0.1n 40n 0 0.1n" in deck


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(linearity.BenchError, match="SIGNOFF_DIR"):
        linearity.main()


# PLOT INPUT

def test_the_plot_reads_the_bench_table_and_refuses_a_garbled_one(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
    import plot_linearity
    table = tmp_path / "linearity.csv"
    table.write_text("code,up_f,down_f,up_dnl_lsb,down_dnl_lsb,up_inl_lsb,down_inl_lsb\n"
                     "1,-1e-11,-1e-11,0.5,-0.25,0,0\n2,-0.9e-11,-0.9e-11,nan,nan,0.5,-0.25\n")
    read = plot_linearity.read_table(table)
    assert read["up_dnl_lsb"][0] == 0.5 and read["down_inl_lsb"][1] == -0.25
    table.write_text("code,up_dnl_lsb\n1,0.5\n")
    with pytest.raises(ValueError):
        plot_linearity.read_table(table)
    table.write_text("code,up_f,down_f,up_dnl_lsb,down_dnl_lsb,up_inl_lsb,down_inl_lsb\n1,a,b,c,d,e,f\n")
    with pytest.raises(ValueError):
        plot_linearity.read_table(table)
