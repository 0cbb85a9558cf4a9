import io
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import conversion_report  # noqa: E402

RTL = sorted(path for path in (ROOT / "rtl").glob("*.sv") if path.name != "suctrak_cosim.sv")
MODEL = sorted((ROOT / "model").glob("*.sv"))
TYPICAL = ROOT / "model" / "typical.params"
FINGER = 0.5e-12
TOPS = ("tb_track", "tb_linearity", "tb_convert")


# BUILD AND RUN

def compile_image(top, folder, extra=()):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed")
    if not RTL or not MODEL:
        pytest.fail("the logic or the model sources are missing")
    image = folder / f"{top}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, [*RTL, *MODEL, *extra])],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return image


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return {top: compile_image(top, folder) for top in TOPS}


def run(image, *arguments, timeout=120):
    return subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=timeout)


def passed(result):
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FATAL" not in result.stdout, result.stdout
    return result.stdout


# PARAMETERS

def read_params(path=TYPICAL):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def write_params(path, values):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    return path


def sides(values):
    """Cz, parasitic and the bit values (fine 0..5, then coarse 0..3) of each side."""
    return [(values[f"cz{side}"], values[f"cp{side}"],
             [values[f"fine{side}_{k}"] for k in range(6)] + [values[f"coarse{side}_{k}"] for k in range(4)])
            for side in (1, 2)]


def step_state(state, up):
    """The counter's next coarse and fine after one step, recentring fine on a coarse toggle."""
    coarse, fine = state
    if up:
        if fine >= 62 and coarse < 15:
            return coarse + 1, fine - 31
        return (coarse, min(fine + 1, 63)) if coarse == 15 else (coarse, fine + 1)
    if fine <= 1 and coarse > 0:
        return coarse - 1, fine + 31
    return (coarse, max(fine - 1, 0)) if coarse == 0 else (coarse, fine - 1)


def steps_up(values, sensor1, sensor2, state):
    """The comparator's decision at a coarse and fine code from the charge balance: True steps up."""
    (cz1, cp1, bits1), (cz2, cp2, bits2) = sides(values)
    coarse, fine = state
    levels = [(fine >> k) & 1 for k in range(6)] + [(coarse >> k) & 1 for k in range(4)]
    q1 = sum(value for value, level in zip(bits1, levels) if level)
    q2 = sum(value for value, level in zip(bits2, levels) if not level)
    v1 = values["vref"] * (cz1 + q1) / (sensor1 + FINGER + cz1 + sum(bits1) + cp1)
    v2 = values["vref"] * (cz2 + q2) / (sensor2 + FINGER + cz2 + sum(bits2) + cp2)
    return not v1 - v2 > values["offset"]


def units(values):
    fine = sum(values[f"fine1_{k}"] for k in range(6)) / 63
    coarse = sum(values[f"coarse1_{k}"] for k in range(4)) / 15
    return fine, coarse, 15 * coarse + 63 * fine


def lsb_farads(values, sensor_sum):
    fine, _, cdac = units(values)
    total = sensor_sum / 2 + FINGER + values["cz1"] + cdac + values["cp1"]
    return 2 * fine * total / (values["cz1"] + cdac / 2)


def lsb_volts(values, sensor1, sensor2):
    fine, _, cdac = units(values)
    base = values["cz1"] + cdac + values["cp1"] + FINGER
    return values["vref"] * fine * (1 / (sensor1 + base) + 1 / (sensor2 + base))


def convert_states(images, folder, values, pairs):
    """Coarse and fine after each of a list of conversions, each from the code the one before left."""
    params = write_params(folder / "run.params", values)
    listing = folder / "pairs.txt"
    listing.write_text("".join(f"{sensor1!r} {sensor2!r}\n" for sensor1, sensor2 in pairs))
    text = passed(run(images["tb_convert"], f"+params={params}", f"+pairs={listing}"))
    found = re.findall(r"(?m)^conversion (\d+) coarse (\d+) fine (\d+) (\w+)$", text)
    assert len(found) == len(pairs), text
    assert all(outcome == "done" for *_, outcome in found), text
    assert re.search(r"(?m)^faults = 0$", text), text
    return [(int(coarse), int(fine)) for _, coarse, fine, _ in found]


def convert(images, folder, values, pairs):
    return [32 * coarse + fine for coarse, fine in convert_states(images, folder, values, pairs)]


# TRACK SEQUENCE

def test_track_sequence_matches_the_deck_and_tracks(images):
    text = passed(run(images["tb_track"], f"+params={TYPICAL}"))
    lines = text.splitlines()

    header = io.StringIO()
    conversion_report.table_of([], {}, None, header)
    assert lines[0] == header.getvalue().rstrip("\n")

    rows = [line.split() for line in lines[1:9]]
    assert len(rows) == 8 and all(len(row) == 9 for row in rows), text
    sensors = conversion_report.read_sensors(ROOT / "benches" / "track.sp")
    for number, row in enumerate(rows, start=1):
        assert int(row[0]) == number
        assert float(row[1]) == pytest.approx(1.0 + 14.0 * (number - 1), abs=1e-3)
        expected = sensors(number)
        assert float(row[2]) == pytest.approx(expected[0] * 1e12, abs=1e-3)
        assert float(row[3]) == pytest.approx(expected[1] * 1e12, abs=1e-3)
        assert row[4] == "done"

    # Balance of the held difference at coarse 9 from the switched capacitance alone
    values = read_params()
    fine, coarse, cdac = units(values)
    cz, parasitic = values["cz1"], values["cp1"]
    total1, total2 = (sensor + cz + cdac + parasitic for sensor in sensors(4))
    balance = ((cz + cdac) * total1 - cz * total2) / (total1 + total2)
    # The code does not say how it splits into coarse and fine, and the two ways differ by
    # (Cc - 32 Cf) / Cf, about 0.01 LSB at typical.
    code = int(rows[3][6])
    error = (code // 32 * coarse + code % 32 * fine - balance) / fine
    split = abs(coarse - 32 * fine) / fine + 0.006
    assert float(rows[3][8]) == pytest.approx(error, abs=split)
    assert float(rows[3][7]) == pytest.approx(code - error, abs=split)
    assert 288 <= code < 320

    assert re.search(r"(?m)^conversions = 8$", text)
    assert re.search(r"(?m)^mistracks = 0$", text)
    worst = float(re.search(r"(?m)^code_error_max_lsb = (\S+)$", text)[1])
    assert worst == pytest.approx(max(abs(float(row[8])) for row in rows), abs=0.006)
    assert worst < 1.0


def test_track_worst_error_takes_the_magnitude(images, tmp_path):
    # A negative offset pulls every code below its balance, so the largest error is negative here,
    # while it is positive at typical.
    values = read_params()
    values["offset"] = -0.6e-3
    text = passed(run(images["tb_track"], f"+params={write_params(tmp_path / 'low.params', values)}"))
    errors = [float(line.split()[8]) for line in text.splitlines()[1:9]]
    assert min(errors) < -1.0 and -min(errors) > max(errors)
    worst = float(re.search(r"(?m)^code_error_max_lsb = (\S+)$", text)[1])
    assert worst == pytest.approx(-min(errors), abs=0.006)


@pytest.mark.parametrize("change, cause", [({"settle_ns": 400.0}, "overrun"), ({"offset": -2.5e-3}, "error")])
def test_track_counts_overruns_and_large_errors_as_mistracks(images, tmp_path, change, cause):
    values = read_params()
    values.update(change)
    text = passed(run(images["tb_track"], f"+params={write_params(tmp_path / 'bad.params', values)}"))
    rows = [line.split() for line in text.splitlines()[1:9]]
    overruns = sum(row[4] == "overrun" for row in rows)
    large = sum(row[4] == "done" and abs(float(row[8])) > 2.0 for row in rows)
    assert (overruns if cause == "overrun" else large) > 0, text
    assert re.search(rf"(?m)^mistracks = {overruns + large}$", text), text


# KNOWN ANSWERS

def test_unchanged_pads_take_four_comparisons_of_the_delays(images, tmp_path):
    # The rail comes up in the model's 100 ns, the restore takes two short delays, three more reach
    # the first comparison, each comparison takes settle, decide and short, each of the three steps
    # back takes two short delays, and the pads settle once more before done.
    values = read_params()
    values.update(settle_ns=90.0, short_ns=7.0, decide_ns=3.0)
    params = write_params(tmp_path / "slow.params", values)
    text = passed(run(images["tb_track"], f"+params={params}"))
    rows = [line.split() for line in text.splitlines()[1:9]]
    expected = (100.0 + 5 * 90.0 + 4 * 3.0 + 18 * 7.0) / 1000
    for number in (1, 2, 3, 5, 6):
        assert float(rows[number - 1][5]) == pytest.approx(expected, abs=1e-3), text



def test_equal_pads_land_at_mid_scale(images, tmp_path):
    codes = convert(images, tmp_path, read_params(), [(9.2e-12, 9.2e-12)] * 3)
    assert all(abs(code - 271.5) <= 1.0 for code in codes), codes


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_moves_the_code_its_own_way(images, tmp_path, sign):
    # Each final conversion comes from below, so the code lands just under its balance every time.
    values = read_params()
    pairs = [(8.2e-12, 10.2e-12), (9.2e-12, 9.2e-12)]
    plain = convert(images, tmp_path, values, pairs)[-1]
    values["offset"] = sign * lsb_volts(values, 9.2e-12, 9.2e-12)
    shifted = convert(images, tmp_path, values, pairs)[-1]
    assert plain == 271
    assert shifted - plain == sign


def test_three_pf_step_moves_the_code_by_its_lsbs(images, tmp_path):
    # Both codes are reached from below, so each lands just under its balance.
    values = read_params()
    codes = convert(images, tmp_path, values, [(8.2e-12, 10.2e-12), (9.2e-12, 9.2e-12), (10.7e-12, 7.7e-12)])
    expected = 3e-12 / lsb_farads(values, 18.4e-12)
    assert 60 < expected < 75
    assert codes[-1] - codes[1] == pytest.approx(expected, abs=1.0)


def sweep(images, tmp_path, values, step_lsb):
    params = write_params(tmp_path / "sweep.params", values)
    out = tmp_path / "sweep.txt"
    passed(run(images["tb_linearity"], f"+params={params}", f"+out={out}", f"+step_lsb={step_lsb}"))
    rows = [line.split() for line in out.read_text().splitlines()]
    assert rows and all(len(row) == 4 and row[0] in ("up", "down") and row[3] == "done" for row in rows)
    up = [(float(row[1]), int(row[2])) for row in rows if row[0] == "up"]
    down = [(float(row[1]), int(row[2])) for row in rows if row[0] == "down"]
    assert [row[0] for row in rows] == ["up"] * len(up) + ["down"] * len(down)
    assert [difference for difference, _ in down] == [difference for difference, _ in reversed(up)]
    return up, down


def test_sweep_steps_one_code_a_lsb(images, tmp_path):
    values = read_params()
    up, down = sweep(images, tmp_path, values, 1.0)
    lsb = lsb_farads(values, 18.4e-12)
    assert up[1][0] - up[0][0] == pytest.approx(lsb, rel=1e-6)
    for direction in (up, [(difference, code) for difference, code in reversed(down)]):
        codes = [code for _, code in direction]
        assert codes[0] == 0 and codes[-1] == 543
        moves = [after - before for before, after in zip(codes, codes[1:])]
        assert set(moves) == {0, 1}
        assert moves.count(1) == 543
        inside = [move for (difference, _), move in zip(direction[1:], moves) if abs(difference) < 270 * lsb]
        assert set(inside) == {1}


@pytest.mark.parametrize("offset", [8e-3, -8e-3])
def test_sweep_reaches_both_ends_with_offset_and_mismatch(images, tmp_path, offset):
    values = read_params()
    values.update(offset=offset, cz2=values["cz2"] * 1.02, cp1=values["cp1"] * 1.5)
    up, down = sweep(images, tmp_path, values, 1.0)
    for direction in (up, down):
        codes = [code for _, code in direction]
        assert {codes[0], codes[-1]} == {0, 543}
        assert codes.count(codes[0]) >= 4 and codes.count(codes[-1]) >= 4


def tracked(values, sensor1, sensor2, state):
    """The tracking loop on the charge balance: one step a decision, the last on the third reversal."""
    last, reversals = None, 0
    while True:
        up = steps_up(values, sensor1, sensor2, state)
        reversal = last is not None and up != last
        following = step_state(state, up)
        if following == state or (reversal and reversals == 2):
            return following
        reversals += reversal
        state, last = following, up


def test_conversions_follow_each_bit_of_both_sides(images, tmp_path):
    # Unequal bits on each side, an offset and unequal Cz. Every conversion must end on exactly the
    # coarse and fine code that the tracking loop reaches on the same charge balance.
    values = read_params()
    values["fine1_3"] *= 9 / 8
    values["fine2_5"] *= 31 / 32
    values["coarse2_2"] *= 130 / 128
    values["coarse1_0"] *= 33 / 32
    values["cz2"] *= 1.01
    values["offset"] = 2e-3
    differences = [step * 0.37e-12 for step in range(-16, 17)] + [step * 0.53e-12 for step in range(12, -22, -1)]
    pairs = [((18.4e-12 + difference) / 2, (18.4e-12 - difference) / 2) for difference in differences]
    expected, state = [], (8, 16)
    for sensor1, sensor2 in pairs:
        state = tracked(values, sensor1, sensor2, state)
        expected.append(state)
    assert len(set(expected)) > 40
    assert convert_states(images, tmp_path, values, pairs) == expected


# PARAMETER FILE

@pytest.mark.parametrize("change, word", [
    (lambda text: re.sub(r"(?m)^fine2_4 = ", "# fine2_4 = ", text), "fine2_4"),
    (lambda text: re.sub(r"(?m)^(decide_ns = \S+)$", r"\1ns", text), "decide_ns"),
    (lambda text: re.sub(r"(?m)^cz1 = ", "cz1 ", text), "name = value"),
    (lambda text: re.sub(r"(?m)^offset = \S+$", "offset =", text), "name = value"),
    (lambda text: text + "cz3 = 1e-12\n", "cz3"),
    (lambda text: text + "vref = 1.0\n", "vref"),
], ids=["missing", "unit_suffix", "no_equals", "no_value", "unknown", "twice"])
def test_bad_parameter_file_stops_the_run(images, tmp_path, change, word):
    params = tmp_path / "bad.params"
    text = TYPICAL.read_text()
    assert change(text) != text
    params.write_text(change(text))
    result = run(images["tb_track"], f"+params={params}")
    assert result.returncode != 0
    assert "conversions =" not in result.stdout
    assert word in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_run(images, tmp_path):
    for arguments in ([], [f"+params={tmp_path / 'absent.params'}"]):
        result = run(images["tb_track"], *arguments)
        assert result.returncode != 0
        assert "conversions =" not in result.stdout


# SEQUENCE CHECKS

FAULT_BENCH = """`timescale 1ns/1ps
module tb_fault;
  logic rst_n = 1'b1, scan = 1'b0, ack = 1'b0;
  logic [5:0] threshold = 6'd0;
  logic [3:0] coarse;
  logic [5:0] fine;
  logic done, overrun, wake;
  suctrak_model model (.*);
  initial begin
    #100 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #2000 $display("idle run = %b faults = %0d", model.run, model.faults);
    force model.SIGNAL = 1'b1;
    #200 release model.SIGNAL;
    #200 $display("faults = %0d", model.faults);
    $finish(0);
  end
endmodule
"""


@pytest.mark.parametrize("signal", ["step", "req"])
def test_chain_edge_while_run_is_low_counts_as_a_fault(tmp_path, signal):
    bench = tmp_path / "tb_fault.sv"
    bench.write_text(FAULT_BENCH.replace("SIGNAL", signal))
    text = passed(run(compile_image("tb_fault", tmp_path, [bench]), f"+params={TYPICAL}"))
    assert "idle run = 0 faults = 0" in text
    assert re.search(r"(?m)^faults = 2$", text), text
    assert f"model: {signal} changed" in text
