import io
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import conversion_report  # noqa: E402

VDD = 1.2

# Cc = 32 Cf = 329.6 fF, with 46 fF of wiring on the fine top plate and 2 fF on the coarse one
METERS = {"meter_cz_ff": 9200.0, "meter_pad_ff": 9300.0, "meter_comparator_ff": 20.0,
          "meter_fine_ff": 694.9, "meter_fine_switched_ff": 648.9,
          "meter_coarse_ff": 4946.0, "meter_coarse_switched_ff": 4944.0}

# Cf = 9.7 fF and Cc = 31.6 Cf = 306.52 fF, as at ff_hot
FAR_METERS = {"meter_cz_ff": 8285.0, "meter_pad_ff": 8359.0, "meter_comparator_ff": 30.0,
              "meter_fine_ff": 657.1, "meter_fine_switched_ff": 611.1,
              "meter_coarse_ff": 4597.8, "meter_coarse_switched_ff": 4597.8}


def bits_of(code):
    coarse, fine = code if isinstance(code, tuple) else divmod(code, 32)
    levels = [(coarse >> (3 - k)) & 1 for k in range(4)] + [(fine >> (5 - k)) & 1 for k in range(6)]
    return [VDD * level for level in levels]


def waveform(scans):
    """A 10 ns table: each scan is (start_us, length_us, end_us, how, code); how is done or overrun.

    A code is a number, or a pair of coarse and fine counts for a fine count above 31.
    """
    step, stop = 10e-9, max(start + length for start, length, *_ in scans) + 3e-6
    table = {name: [] for name in ["time", *conversion_report.WAVES]}
    time = 0.0
    while time < stop:
        scan = any(start <= time < start + length for start, length, *_ in scans)
        done = overrun = 0.0
        code = 272
        for start, length, end, how, value in scans:
            if time >= end:
                code = value
                done = VDD if how == "done" and time < start + length + 2e-6 else 0.0
                overrun = VDD if how == "overrun" and time < start + length + 2e-6 else 0.0
        open_reset = any(start + 0.01e-6 <= time < end for start, _, end, _, _ in scans)
        table["time"].append(time)
        table["scan"].append(VDD if scan else 0.0)
        table["done"].append(done)
        table["overrun"].append(overrun)
        for name, level in zip(conversion_report.CODE_BITS, bits_of(code)):
            table[name].append(level)
        table["xdut.reset"].append(0.0 if open_reset else VDD)
        table["xdut.pull"].append(VDD if open_reset else 0.0)
        table["plates"].append(0.0)
        time += step
    return table


def constant(cs1, cs2):
    return lambda scan: (cs1, cs2)


# CHARGE BALANCE

def test_units_and_parasitic_from_the_switched_meters():
    side = conversion_report.capacitances(METERS)
    assert side.fine == pytest.approx(10.3e-15, rel=1e-12)
    assert side.coarse == pytest.approx(329.6e-15, rel=1e-12)
    assert side.cdac == pytest.approx(543 * 10.3e-15, rel=1e-12)
    assert side.parasitic == pytest.approx((100.0 + 20.0 + 46.0 + 2.0) * 1e-15, rel=1e-12)


def test_equal_sensors_balance_at_mid_scale():
    assert conversion_report.balance_code(9.7e-12, 9.7e-12, METERS) == pytest.approx(271.5, abs=1e-9)


def test_balance_follows_the_linear_form_and_its_sign():
    cs1, cs2 = 9.7e-12 + 0.675e-12, 9.7e-12 - 0.675e-12
    cz, cf = 9.2e-12, 10.3e-15
    cdac = 543 * cf
    parasitic = (9300.0 - 9200.0 + 20.0 + 46.0 + 2.0) * 1e-15
    total = 9.7e-12 + cz + cdac + parasitic
    expected = 271.5 + (cs1 - cs2) * (cz + cdac / 2) / (2 * cf * total)
    assert conversion_report.balance_code(cs1, cs2, METERS) == pytest.approx(expected, rel=1e-12)
    assert conversion_report.balance_code(cs2, cs1, METERS) == pytest.approx(543 - expected, rel=1e-12)
    assert expected - 271.5 == pytest.approx(32.0, abs=1.5)


def test_far_code_error_in_switched_charge():
    # Pads 9 pF apart at a sum of 19.4 pF, both signs. By hand: Cf = 611.1 / 63 = 9.7 fF,
    # Cc = 4597.8 / 15 = 306.52 fF, Cdac = 5208.9 fF, Cp = 74 + 30 + 46 + 0 = 150 fF, so T1 and T2 are
    # 27.8439 pF and 18.8439 pF, and Q1* = (13.4939 T1 - 8.285 T2) / (T1 + T2) = 4703.608 fF = 484.908 Cf.
    # Coarse 14 and fine 43 hold 4291.28 + 417.1 = 4708.38 fF, 4.772 fF or 0.492 Cf above Q1*.
    # Side 1 holds Cdac - Q1* = 52.092 Cf at the mirrored difference, and coarse 1 with fine 20 holds 0.492 Cf less.
    cs1, cs2 = 14.2e-12, 5.2e-12
    assert conversion_report.code_error(14, 43, cs1, cs2, FAR_METERS) == pytest.approx(0.492, abs=1e-3)
    assert conversion_report.balance_code(cs1, cs2, FAR_METERS, 14) == pytest.approx(490.508, abs=1e-3)
    assert conversion_report.code_error(1, 20, cs2, cs1, FAR_METERS) == pytest.approx(-0.492, abs=1e-3)
    assert conversion_report.balance_code(cs2, cs1, FAR_METERS, 1) == pytest.approx(52.492, abs=1e-3)

    # Counting the wiring as CDAC, with a unit of Cdac / 543, put 491 about 2.13 above its balance.
    cdac, cz = (657.1 + 4597.8) * 1e-15, 8285e-15
    total1, total2 = cs1 + cz + cdac + 104e-15, cs2 + cz + cdac + 104e-15
    old = ((cz + cdac) * total1 - cz * total2) / (cdac / 543 * (total1 + total2))
    assert 491 - old == pytest.approx(2.131, abs=1e-3)


def test_scan_without_code_takes_the_coarse_count_nearest_mid_fine():
    # Q1* = 484.908 Cf, and (484.908 - 31.5) / 31.6 = 14.35 gives coarse 14, fine 42.508.
    assert conversion_report.balance_code(14.2e-12, 5.2e-12, FAR_METERS) == pytest.approx(490.508, abs=1e-3)
    assert conversion_report.balance_code(5.2e-12, 14.2e-12, FAR_METERS) == pytest.approx(52.492, abs=1e-3)
    for cs1, cs2, coarse in ((40e-12, 1e-12, 15), (1e-12, 40e-12, 0)):
        far = conversion_report.balance_code(cs1, cs2, FAR_METERS)
        assert far == pytest.approx(conversion_report.balance_code(cs1, cs2, FAR_METERS, coarse), rel=1e-12)


# WAVEFORMS

def test_conversions_read_end_and_code():
    table = waveform([(1e-6, 20e-6, 2e-6, "done", 300), (24e-6, 20e-6, 44.2e-6, "overrun", 310)])
    records = conversion_report.conversions(table, VDD)
    assert [record["how"] for record in records] == ["done", "overrun"]
    assert [record["code"] for record in records] == [300, 310]
    assert records[0]["end"] == pytest.approx(2e-6, abs=20e-9)


def test_crossings_in_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert conversion_report.crossings(times, values, 0.5, True) == [0.5, 2.5]
    assert conversion_report.crossings(times, values, 0.5, False) == [1.5]


# REPORT

def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_report_counts_a_far_code_and_an_overrun():
    table = waveform([(1e-6, 20e-6, 2e-6, "done", 272), (24e-6, 20e-6, 25e-6, "done", 280),
                      (47e-6, 20e-6, 67.2e-6, "overrun", 272)])
    out = io.StringIO()
    with pytest.raises(conversion_report.BenchError, match="one coarse LSB"):
        conversion_report.report_track(table, METERS, constant(9.7e-12, 9.7e-12), VDD, 1.0, out)
    found = figures(out.getvalue())
    assert found["mistracks"] == 2
    assert found["code_error_max_lsb"] == pytest.approx(8.5, abs=1e-6)


def test_coarse_time_takes_the_slower_step_in_either_order():
    for first, second in ((3e-6, 5e-6), (5e-6, 3e-6)):
        table = waveform([(1e-6, 20e-6, 2e-6, "done", 272), (24e-6, 20e-6, 24e-6 + first, "done", 304),
                          (47e-6, 20e-6, 47e-6 + second, "done", 272)])
        step = 0.675e-12

        def sensors(scan):
            return (9.7e-12 + step, 9.7e-12 - step) if scan == 2 else (9.7e-12, 9.7e-12)

        out = io.StringIO()
        conversion_report.report_track(table, METERS, sensors, VDD, 1.0, out)
        found = figures(out.getvalue())
        assert found["coarse_time_us"] == pytest.approx(5.0, abs=0.02)
        assert found["mistracks"] == 0


def test_plates_high_at_open_is_counted():
    table = waveform([(1e-6, 20e-6, 2e-6, "done", 272)])
    table["plates"] = [0.5 for _ in table["time"]]
    out = io.StringIO()
    with pytest.raises(conversion_report.BenchError):
        conversion_report.report_track(table, METERS, constant(9.7e-12, 9.7e-12), VDD, 1.0, out)
    assert figures(out.getvalue())["plates_high_at_open"] == 1


def test_openings_before_the_first_scan_are_not_counted():
    table = waveform([(1e-6, 20e-6, 2e-6, "done", 272), (24e-6, 20e-6, 25e-6, "done", 272)])
    # The reset switches open at 0.2 us with every plate high, before the logic's first scan, and
    # the plates are high again at the second scan's opening.
    for index, time in enumerate(table["time"]):
        if 0.15e-6 <= time < 0.4e-6:
            table["xdut.reset"][index] = 0.0
        table["plates"][index] = 12.0 if time < 0.4e-6 or 23.9e-6 <= time < 24.1e-6 else 0.0
    out = io.StringIO()
    with pytest.raises(conversion_report.BenchError):
        conversion_report.report_track(table, METERS, constant(9.7e-12, 9.7e-12), VDD, 1.0, out)
    found = figures(out.getvalue())
    assert found["plates_high_at_open"] == 1
    assert found["plate_sum_at_open_mv"] == pytest.approx(12000.0)


# BAD INPUT

def test_garbled_table_fails(tmp_path):
    path = tmp_path / "track.dat"
    path.write_text("time scan\n0 0\n1e-9 abc\n")
    with pytest.raises(conversion_report.BenchError, match="not a number"):
        conversion_report.read_table(path, ["scan"])


def test_short_row_and_missing_column_fail(tmp_path):
    path = tmp_path / "track.dat"
    path.write_text("time scan\n0 0\n1e-9\n")
    with pytest.raises(conversion_report.BenchError, match="values for"):
        conversion_report.read_table(path, ["scan"])
    path.write_text("time scan\n0 0\n1e-9 1\n")
    with pytest.raises(conversion_report.BenchError, match="lacks"):
        conversion_report.read_table(path, ["scan", "done"])


def test_missing_file_and_meters_fail(tmp_path):
    with pytest.raises(conversion_report.BenchError, match="missing"):
        conversion_report.read_table(tmp_path / "none.dat")
    with pytest.raises(conversion_report.BenchError, match="lacks the meters"):
        conversion_report.read_meters("meter_cz_ff = 9.2e+03\n")


def test_missing_switched_meter_fails():
    log = "".join(f"{name} = {value}\n" for name, value in METERS.items())
    assert conversion_report.read_meters(log)["meter_coarse_switched_ff"] == 4944.0
    log = "".join(f"{name} = {value}\n" for name, value in METERS.items() if name != "meter_fine_switched_ff")
    with pytest.raises(conversion_report.BenchError, match="lacks the meters meter_fine_switched_ff"):
        conversion_report.read_meters(log)


def test_switched_above_its_top_plate_fails():
    swapped = {**METERS, "meter_fine_switched_ff": METERS["meter_coarse_switched_ff"],
               "meter_coarse_switched_ff": METERS["meter_fine_switched_ff"]}
    with pytest.raises(conversion_report.BenchError, match="fine array switches"):
        conversion_report.capacitances(swapped)


def test_sensors_follow_the_scan_parameters(tmp_path):
    deck = tmp_path / "track.sp"
    deck.write_text("Track\n.param vdd=1.2 first=1u\n.param pad1_1=9.2 pad2_1=9.2\n.param pad1_2=10.7 pad2_2=7.7\n"
                    "Cfinger1 finger1 s1 0.5p\nCfinger2 finger2 s2 0.5p\n")
    sensors = conversion_report.read_sensors(deck)
    assert sensors(1) == pytest.approx((9.7e-12, 9.7e-12))
    assert sensors(2) == pytest.approx((11.2e-12, 8.2e-12))
    with pytest.raises(conversion_report.BenchError, match="scan 3"):
        sensors(3)


def test_sensors_for_every_scan_and_a_garbled_value(tmp_path):
    deck = tmp_path / "interferer.sp"
    deck.write_text("Interferer\n.param pad1=9.2 pad2=9.384\nCfinger1 finger1 s1 0.5p\nCfinger2 finger2 s2 0.5p\n")
    assert conversion_report.read_sensors(deck)(5) == pytest.approx((9.7e-12, 9.884e-12))
    deck.write_text("Interferer\n.param pad1=9.2p pad2=9.384\n")
    with pytest.raises(conversion_report.BenchError, match="not a number"):
        conversion_report.read_sensors(deck)
    deck.write_text("Interferer\n.param vdd=1.2\n")
    with pytest.raises(conversion_report.BenchError, match="no pad parameters"):
        conversion_report.read_sensors(deck)


def test_main_without_supply_fails(tmp_path, capsys):
    assert conversion_report.main(["--dir", str(tmp_path), "track", "--vdd", "nan", "--vref", "1.0"]) == 1
    assert "vdd and vref are unknown" in capsys.readouterr().err


def test_step_error_against_its_lsb():
    step = 1.5e-12
    size = conversion_report.lsb(9.7e-12 + step, 9.7e-12 - step, METERS)
    total = 9.7e-12 + 9.2e-12 + 543 * 10.3e-15 + 168e-15
    assert size == pytest.approx(2 * 10.3e-15 * total / (9.2e-12 + 543 * 10.3e-15 / 2), rel=1e-12)
    moved = round(2 * step / size)
    table = waveform([(1e-6, 20e-6, 2e-6, "done", 272), (24e-6, 20e-6, 34e-6, "done", 272 + moved)])

    def sensors(scan):
        return (9.7e-12 + step, 9.7e-12 - step) if scan > 1 else (9.7e-12, 9.7e-12)

    out = io.StringIO()
    conversion_report.report_step(table, METERS, sensors, VDD, 1.0, out)
    found = figures(out.getvalue())
    assert found["step_pf"] == pytest.approx(3.0, abs=1e-6)
    assert found["code_error_lsb"] == pytest.approx(moved - 2 * step / size, abs=1e-3)
    assert 60 < moved < 80
    assert found["lsb_ff"] == pytest.approx(size * 1e15, rel=1e-6)
    assert found["coarse_to_fine"] == pytest.approx(32.0, abs=1e-4)


def test_step_with_swapped_sign_is_far_off():
    step = 1.5e-12
    table = waveform([(1e-6, 20e-6, 2e-6, "done", 272), (24e-6, 20e-6, 34e-6, "done", 272 - 71)])

    def sensors(scan):
        return (9.7e-12 + step, 9.7e-12 - step) if scan > 1 else (9.7e-12, 9.7e-12)

    out = io.StringIO()
    conversion_report.report_step(table, METERS, sensors, VDD, 1.0, out)
    assert figures(out.getvalue())["code_error_lsb"] < -100


def test_step_prints_the_coarse_to_fine_ratio():
    table = waveform([(1e-6, 20e-6, 2e-6, "done", 272), (24e-6, 20e-6, 34e-6, "done", 343)])

    def sensors(scan):
        return (11.2e-12, 8.2e-12) if scan > 1 else (9.7e-12, 9.7e-12)

    out = io.StringIO()
    conversion_report.report_step(table, FAR_METERS, sensors, VDD, 1.0, out)
    found = figures(out.getvalue())
    assert found["coarse_to_fine"] == pytest.approx(31.6, abs=1e-4)

    # 2 Cf T / (Cz + Cdac/2) = 2 x 9.7 fF x 23.3439 pF / 10.88945 pF
    assert found["lsb_ff"] == pytest.approx(41.5881, abs=1e-3)


def test_far_conversion_error_from_its_code_pins():
    # Coarse 14 with fine 43 is code 491, which divmod would read as coarse 15 with fine 11.
    table = waveform([(1e-6, 20e-6, 2e-6, "done", (14, 43)), (24e-6, 20e-6, 25e-6, "done", (14, 45))])
    out = io.StringIO()
    records = conversion_report.table_of(conversion_report.conversions(table, VDD), FAR_METERS,
                                         constant(14.2e-12, 5.2e-12), out)
    assert [(record["coarse"], record["fine"], record["code"]) for record in records] == [(14, 43, 491), (14, 45, 493)]
    assert [record["error"] for record in records] == pytest.approx([0.492, 2.492], abs=1e-3)
    assert [record["balance"] for record in records] == pytest.approx([490.508, 490.508], abs=1e-3)
    assert conversion_report.mistracks_of(records) == 1


def test_interferer_shift_from_the_quiet_codes():
    scans = [(1e-6 + 23e-6 * k, 20e-6, 2e-6 + 23e-6 * k, "done", code) for k, code in enumerate([272, 268, 269, 268, 271, 269])]
    out = io.StringIO()
    conversion_report.report_interferer(waveform(scans), METERS, constant(9.7e-12, 9.884e-12), VDD, 1.0, 3, out)
    found = figures(out.getvalue())
    assert found["quiet_code"] == pytest.approx(268.5)
    assert found["code_shift_lsb"] == pytest.approx(2.5)


def test_aborted_run_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-06\ntran simulation(s) aborted\n")
    assert conversion_report.main(["track", "--dir", str(tmp_path), "--vdd", "1.2", "--vref", "1.0"]) == 1
    assert "did not run to its end" in capsys.readouterr().err
