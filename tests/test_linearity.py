"""Endpoint INL and DNL of a code walk."""

import math

import pytest

from conftest import CASES, write_table
from measure import linearity
from measure.data import MeasureError, read_table

VDDD = 1.2
GRID = 50e-9
HOLD = 250e-9
START = 1e-6


def gray(step):
    return step ^ (step >> 1)


def bowed(bow):
    return [0.004 * (code + 4 * bow * code * (255 - code) / 255 ** 2) for code in range(256)]


def walk_rows(volts, order, tau=5e-9, hold=HOLD, vref=lambda t: 1.0):
    """Rows of a walk on the bench's grid, each code settling from the one before.

    The output follows VREF, given as a function of time.
    """
    samples = int(round(hold / GRID))
    rows, previous, t = [], volts[order[0]], 0.0
    for index in range(int(round(START / GRID))):
        rows.append((t, volts[order[0]], order[0]))
        t += GRID
    for step, code in enumerate(order):
        target = volts[code]
        begin = previous if step else target
        for sample in range(1, samples + 1):
            value = target + (begin - target) * math.exp(-sample * GRID / tau)
            rows.append((t, value, code))
            t += GRID
        previous = target
    return [[t, value * vref(t), vref(t)] + [VDDD if (code >> bit) & 1 else 0.0 for bit in range(8)]
            for t, value, code in rows]


HEADER = ["time", "vout", "vref"] + [f"code{bit}" for bit in range(8)]


def write_walk(path, volts, order, **settle):
    write_table(path, HEADER, walk_rows(volts, order, **settle))


def write_attempts(folder, attempts):
    """linearity.dat and walk.dat of a walk in attempts, each given as (rows, planned end)."""
    blocks, lines = [], ["attempt first end stop"]
    for number, (rows, stop) in enumerate(attempts, start=1):
        blocks.append("\n".join([" ".join(HEADER)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]))
        first = sum((row[3 + bit] > VDDD / 2) << bit for bit in range(8) for row in rows[:1])
        lines.append(f"{number} {first} {rows[-1][0]:.12g} {stop:.12g}")
    (folder / "linearity.dat").write_text("\n".join(blocks) + "\n")
    (folder / "walk.dat").write_text("\n".join(lines) + "\n")


def readings(path):
    table = read_table(path)
    return linearity.hold_readings(table["scale"], linearity.pin_codes(table), table["vout"])


# endpoint line

def test_bow_gives_known_inl():
    bow = 0.8
    inl, dnl = linearity.endpoint_errors(bowed(bow))
    assert max(abs(value) for value in inl) == pytest.approx(bow * 4 * 127 * 128 / 255 ** 2, rel=1e-9)
    assert inl[0] == pytest.approx(0, abs=1e-12) and inl[255] == pytest.approx(0, abs=1e-12)
    assert linearity.worst(inl) > 0


def test_step_gives_known_dnl():
    volts = [code + (0.5 if code >= 128 else 0.0) for code in range(256)]
    inl, dnl = linearity.endpoint_errors(volts)
    lsb = 1 + 0.5 / 255
    assert dnl[127] == pytest.approx(1.5 / lsb - 1, rel=1e-9)
    assert dnl[0] == pytest.approx(1 / lsb - 1, rel=1e-9)


def test_worst_keeps_sign_in_both_orders():
    assert linearity.worst([0.3, -0.5]) == -0.5
    assert linearity.worst([-0.5, 0.3]) == -0.5
    assert linearity.worst([0.5, -0.3]) == 0.5
    assert linearity.worst([-0.3, 0.5]) == 0.5


def test_falling_output_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        linearity.endpoint_errors([1.0 - 0.004 * code for code in range(256)])


# walk order

def test_gray_walk_is_indexed_by_code(tmp_path):
    volts = [code * 0.004 + (0.002 if code >= 128 else 0.0) for code in range(256)]
    order = [gray(step) for step in range(256)]
    write_walk(tmp_path / "l.dat", volts, order)
    found = readings(tmp_path / "l.dat")
    assert [reading[0] for reading in found] == order
    assert linearity.bits_changed(found) == 1
    assert linearity.by_code(found) == pytest.approx(volts, abs=1e-12)
    inl, dnl = linearity.endpoint_errors(linearity.by_code(found))
    lsb = (volts[-1] - volts[0]) / 255
    assert dnl[127] == pytest.approx((0.006 / lsb) - 1, rel=1e-6)
    assert dnl[126] == pytest.approx((0.004 / lsb) - 1, rel=1e-6)


def test_gray_and_binary_walks_agree(tmp_path):
    volts = bowed(0.6)
    write_walk(tmp_path / "gray.dat", volts, [gray(step) for step in range(256)])
    write_walk(tmp_path / "binary.dat", volts, list(range(256)))
    gray_volts = linearity.by_code(readings(tmp_path / "gray.dat"))
    binary_volts = linearity.by_code(readings(tmp_path / "binary.dat"))
    assert gray_volts == pytest.approx(binary_volts, abs=1e-12)
    assert linearity.bits_changed(readings(tmp_path / "binary.dat")) == 8


def test_walk_order_taken_as_code_order_would_differ(tmp_path):
    # Guards the indexing: the same readings in walk order give another INL.
    volts = bowed(0.6)
    order = [gray(step) for step in range(256)]
    write_walk(tmp_path / "l.dat", volts, order)
    found = readings(tmp_path / "l.dat")
    in_walk_order = [reading[1] for reading in found]
    assert linearity.by_code(found) != pytest.approx(in_walk_order, abs=1e-6)


def test_reading_is_the_end_of_the_hold(tmp_path):
    volts = bowed(0.0)
    order = [gray(step) for step in range(256)]
    write_walk(tmp_path / "l.dat", volts, order, tau=40e-9)
    found = readings(tmp_path / "l.dat")
    by_code = linearity.by_code(found)
    lsb = 0.004
    # After five 50 ns samples a 40 ns step is 1.9e-3 of the way from the last
    # code, and one sample earlier 6.7e-3 of it.
    step = found[129]
    change = abs(volts[step[0]] - volts[found[128][0]])
    assert abs(by_code[step[0]] - volts[step[0]]) == pytest.approx(change * math.exp(-250 / 40), rel=1e-6)
    assert abs(step[1] - step[2]) / lsb == pytest.approx(
        change / lsb * (math.exp(-200 / 40) - math.exp(-250 / 40)), rel=1e-6)


def test_unsettled_hold_fails(tmp_path):
    volts = bowed(0.0)
    write_walk(tmp_path / "l.dat", volts, [gray(step) for step in range(256)], tau=60e-9)
    found = readings(tmp_path / "l.dat")
    with pytest.raises(MeasureError, match="code 192 still moves"):
        linearity.unsettled(found, 0.004)


def test_settled_walk_passes_and_names_the_worst(tmp_path):
    volts = bowed(0.0)
    write_walk(tmp_path / "l.dat", volts, [gray(step) for step in range(256)], tau=20e-9)
    code, moved = linearity.unsettled(readings(tmp_path / "l.dat"), 0.004)
    assert code == 192
    assert moved == pytest.approx(128 * (math.exp(-10) - math.exp(-12.5)), rel=1e-6)
    assert moved < linearity.SETTLED_LSB


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_unsettled_picks_the_worst_in_both_orders(first, second):
    found = [(5, 1.0 + first * 0.004, 1.0, 1e-6), (6, 2.0 + second * 0.004, 2.0, 2e-6)]
    code, moved = linearity.unsettled(found, 0.004, limit=1)
    assert moved == pytest.approx(0.03)
    assert code == (6 if second > first else 5)


@pytest.mark.parametrize("moved, settled", [(0.03, True), (0.06, False)])
def test_settling_limit_is_judged(moved, settled):
    found = [(0, 0.0, 0.0, 1e-6), (9, 0.036 + moved * 0.004, 0.036, 2e-6)]
    if settled:
        assert linearity.unsettled(found, 0.004) == (9, pytest.approx(moved))
    else:
        with pytest.raises(MeasureError, match="code 9 still moves by 0.06"):
            linearity.unsettled(found, 0.004)


# missing and garbled walks

def test_code_held_twice_fails(tmp_path):
    order = [gray(step) for step in range(256)]
    order[200] = order[100]
    write_walk(tmp_path / "l.dat", bowed(0.0), order)
    with pytest.raises(MeasureError, match=f"code {order[100]} is held twice"):
        linearity.by_code(readings(tmp_path / "l.dat"))


def test_walk_that_stops_early_fails(tmp_path):
    write_walk(tmp_path / "l.dat", bowed(0.0), [gray(step) for step in range(200)])
    with pytest.raises(MeasureError, match="56 codes missing"):
        linearity.by_code(readings(tmp_path / "l.dat"))


def test_walk_of_one_sample_holds_fails(tmp_path):
    write_walk(tmp_path / "l.dat", bowed(0.0), [gray(step) for step in range(256)], hold=GRID)
    found = readings(tmp_path / "l.dat")
    assert [reading[0] for reading in found] == [0]
    with pytest.raises(MeasureError, match="255 codes missing, first 1"):
        linearity.by_code(found)


def test_codes_passed_in_a_carry_are_skipped(tmp_path):
    # Bits 0 and 1 move 3 ns apart from code 1 to 2, passing code 0 on the way.
    times = [0.0, 100e-9, 200e-9, 250e-9, 253e-9, 300e-9, 400e-9, 500e-9]
    codes = [1, 1, 1, 1, 0, 2, 2, 2]
    values = [1.0, 1.0, 1.0, 1.0, 0.0, 2.0, 2.0, 2.0]
    found = linearity.hold_readings(times, codes, values)
    assert [(code, value) for code, value, _, _ in found] == [(1, 1.0), (2, 2.0)]


def test_no_hold_at_all_fails():
    with pytest.raises(MeasureError, match="no code is held for 50 ns"):
        linearity.hold_readings([0.0, 10e-9, 20e-9], [0, 1, 2], [0.0, 1.0, 2.0])


def test_dead_code_pins_fail(tmp_path):
    header = ["time", "vout"] + [f"code{bit}" for bit in range(8)]
    write_table(tmp_path / "l.dat", header, [[index * GRID, 0.0] + [0.0] * 8 for index in range(10)])
    with pytest.raises(MeasureError, match="no code pin"):
        readings(tmp_path / "l.dat")


def test_main_prints_both_figures(run_folder, capsys):
    volts = [0.004 * (code + (0.5 if code >= 128 else 0.0)) for code in range(256)]
    rows = walk_rows(volts, [gray(step) for step in range(256)])
    write_attempts(run_folder, [(rows, rows[-1][0])])
    linearity.main()
    out = capsys.readouterr().out
    lsb = 1 + 0.5 / 255
    assert float(out.split("dnl_lsb = ")[1].split()[0]) == pytest.approx(1.5 / lsb - 1, rel=1e-5)
    assert float(out.split("inl_lsb = ")[1].split()[0]) == pytest.approx(128.5 / lsb - 128, rel=1e-5)


# walks in several attempts

def stopped_walk(volts, stop_code, cut=60e-9, garbage=0.5):
    """A binary walk that stops 60 ns into the hold of stop_code, with its output off by half an LSB."""
    rows = walk_rows(volts, list(range(256)))
    end = START + (stop_code + 1) * HOLD
    kept = [row for row in rows if row[0] < end - HOLD + cut]
    kept[-1][1] += garbage * 0.004
    return kept, rows[-1][0]


def test_stopped_attempt_is_resumed_from_its_code(run_folder, capsys):
    volts = bowed(0.6)
    first, planned = stopped_walk(volts, 100)
    second = walk_rows(volts, list(range(100, 256)))
    write_attempts(run_folder, [(first, planned), (second, second[-1][0])])
    linearity.main()
    out = capsys.readouterr().out
    inl, dnl = linearity.endpoint_errors(volts)
    assert "2 attempt(s) from codes [0, 100]" in out
    assert float(out.split("inl_lsb = ")[1].split()[0]) == pytest.approx(max(map(abs, inl)), rel=1e-6)
    assert float(out.split("dnl_lsb = ")[1].split()[0]) == pytest.approx(max(map(abs, dnl)), rel=1e-6)


def test_cut_hold_is_dropped_not_read(run_folder):
    volts = bowed(0.0)
    first, planned = stopped_walk(volts, 100, garbage=5)
    second = walk_rows(volts, list(range(100, 256)))
    write_attempts(run_folder, [(first, planned), (second, second[-1][0])])
    readings_, _, _ = linearity.walk_readings(
        linearity.read_tables(run_folder / "linearity.dat"), linearity.read_attempts(run_folder / "walk.dat"))
    assert [reading[0] for reading in readings_].count(100) == 1
    assert linearity.by_code(readings_)[100] == pytest.approx(volts[100], abs=1e-12)


def test_stop_inside_a_carry_keeps_the_hold_before_it(run_folder):
    # The first attempt stops 5 ns into the carry from 63 to 64, with only bits 0 to 4 down.
    volts = bowed(0.3)
    rows = walk_rows(volts, list(range(64)))
    end = rows[-1][0]
    for delay in (3e-9, 5e-9):
        rows.append([end + delay, 0.7 * volts[63], 1.0] + [VDDD if (32 >> bit) & 1 else 0.0 for bit in range(8)])
    second = walk_rows(volts, list(range(64, 256)))
    write_attempts(run_folder, [(rows, START + 256 * HOLD), (second, second[-1][0])])
    readings_, _, _ = linearity.walk_readings(
        linearity.read_tables(run_folder / "linearity.dat"), linearity.read_attempts(run_folder / "walk.dat"))
    assert linearity.by_code(readings_) == pytest.approx(volts, abs=1e-9)


def test_last_attempt_that_stops_leaves_codes_missing(run_folder):
    first, planned = stopped_walk(bowed(0.0), 200)
    write_attempts(run_folder, [(first, planned)])
    with pytest.raises(MeasureError, match="56 codes missing, first 200"):
        linearity.main()


@pytest.mark.parametrize("offset, same", [(20e-6, True), (1e-3, False)])
def test_attempts_must_simulate_one_die(run_folder, offset, same):
    volts = bowed(0.0)
    first, planned = stopped_walk(volts, 100)
    second = walk_rows(volts, list(range(100, 256)), vref=lambda t: 1.0 + offset)
    write_attempts(run_folder, [(first, planned), (second, second[-1][0])])
    if same:
        linearity.main()
    else:
        with pytest.raises(MeasureError, match="differs by 1.000 mV between attempts"):
            linearity.main()


def test_vref_drift_is_divided_out(run_folder):
    # VREF rises 0.1% over the walk: in volts that bows the line by 0.064 LSB.
    volts = [0.004 * code for code in range(256)]
    end = START + 256 * HOLD
    rows = walk_rows(volts, list(range(256)), vref=lambda t: 1.0 + 1e-3 * t / end)
    write_attempts(run_folder, [(rows, rows[-1][0])])
    ratio_readings, vout_readings, _ = linearity.walk_readings(
        linearity.read_tables(run_folder / "linearity.dat"), linearity.read_attempts(run_folder / "walk.dat"))
    ratio_inl, _ = linearity.endpoint_errors(linearity.by_code(ratio_readings))
    volt_inl, _ = linearity.endpoint_errors(linearity.by_code(vout_readings))
    assert max(map(abs, ratio_inl)) < 1e-6
    assert linearity.worst(volt_inl) == pytest.approx(-0.0637, abs=0.002)


def test_attempt_count_must_match_records(run_folder):
    rows = walk_rows(bowed(0.0), list(range(256)))
    write_attempts(run_folder, [(rows, rows[-1][0])])
    with (run_folder / "walk.dat").open("a") as walk:
        walk.write("2 100 7.2e-05 7.2e-05\n")
    with pytest.raises(MeasureError, match="1 records for 2 attempts"):
        linearity.main()


def test_first_code_must_match_walk_file(run_folder):
    rows = walk_rows(bowed(0.0), list(range(5, 256)))
    write_attempts(run_folder, [(rows, rows[-1][0])])
    text = (run_folder / "walk.dat").read_text().replace("\n1 5 ", "\n1 7 ")
    (run_folder / "walk.dat").write_text(text)
    with pytest.raises(MeasureError, match="holds code 5 first, walk.dat says 7"):
        linearity.main()


def test_main_fails_without_walk_file(run_folder):
    rows = walk_rows(bowed(0.0), list(range(256)))
    write_attempts(run_folder, [(rows, rows[-1][0])])
    (run_folder / "walk.dat").unlink()
    with pytest.raises(MeasureError, match="walk.dat: missing"):
        linearity.main()


def test_main_fails_on_garbled_walk_file(run_folder):
    rows = walk_rows(bowed(0.0), list(range(256)))
    write_attempts(run_folder, [(rows, rows[-1][0])])
    (run_folder / "walk.dat").write_text("attempt first end stop\n1 0 oops 7e-05\n")
    with pytest.raises(MeasureError, match="not four numbers"):
        linearity.main()


def test_main_fails_without_data(run_folder):
    (run_folder / "walk.dat").write_text("attempt first end stop\n1 0 7e-05 7e-05\n")
    with pytest.raises(MeasureError, match="linearity.dat: missing"):
        linearity.main()


def test_main_fails_without_code_pins(run_folder):
    (run_folder / "walk.dat").write_text("attempt first end stop\n1 0 5e-08 5e-08\n")
    write_table(run_folder / "linearity.dat", ["time", "vout", "vref"], [[0, 0.0, 1.0], [GRID, 0.0, 1.0]])
    with pytest.raises(MeasureError, match="no column code0"):
        linearity.main()


def test_main_fails_on_garbled_table(run_folder):
    (run_folder / "walk.dat").write_text("attempt first end stop\n1 0 7e-05 7e-05\n")
    (run_folder / "linearity.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        linearity.main()
