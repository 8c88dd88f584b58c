"""Endpoint INL and DNL of a code walk."""

import math

import pytest

from conftest import CASES, write_table
from measure import linearity
from measure.data import MeasureError, read_table, read_tables

VDDD = 1.2
GRID = 50e-9
HOLD = 250e-9
START = 1e-6
LSB = 0.004
HEADER = ["time", "vout", "vref"] + [f"code{bit}" for bit in range(8)]


def gray(step):
    return step ^ (step >> 1)


def bowed(bow):
    return [LSB * (code + 4 * bow * code * (255 - code) / 255 ** 2) for code in range(256)]


def pins(code):
    return [VDDD if (code >> bit) & 1 else 0.0 for bit in range(8)]


def walk_rows(volts, order, tau=5e-9, hold=HOLD, vref=lambda t: 1.0, begin=0.0):
    """Rows of a walk on a 50 ns grid, each code settling from the one before.

    The first code is held from `begin` to START, then each code of `order`
    for one hold. The output follows VREF, given as a function of time.
    """
    samples = int(round(hold / GRID))
    rows, previous, t = [], volts[order[0]], begin
    while t < START - 1e-15:
        rows.append((t, volts[order[0]], order[0]))
        t += GRID
    for step, code in enumerate(order):
        target = volts[code]
        start = previous if step else target
        for sample in range(1, samples + 1):
            rows.append((t, target + (start - target) * math.exp(-sample * GRID / tau), code))
            t += GRID
        previous = target
    return [[t, value * vref(t), vref(t)] + pins(code) for t, value, code in rows]


def write_walk(path, volts, order, **settle):
    write_table(path, HEADER, walk_rows(volts, order, **settle))


def write_attempts(folder, attempts, hold=HOLD):
    """linearity.dat and walk.dat of a walk in attempts, each (rows, first code, walk start, planned end).

    The walk start is the time at which the first code's hold, read at its
    last sample, is scheduled to end one hold and 10 ns later.
    """
    blocks, lines = [], ["attempt first start hold end stop"]
    for number, (rows, first, start, stop) in enumerate(attempts, start=1):
        blocks.append("\n".join([" ".join(HEADER)] + [" ".join(f"{value:.12g}" for value in row) for row in rows]))
        lines.append(f"{number} {first} {start:.12g} {hold:.12g} {rows[-1][0]:.12g} {stop:.12g}")
    (folder / "linearity.dat").write_text("\n".join(blocks) + "\n")
    (folder / "walk.dat").write_text("\n".join(lines) + "\n")


def walk_start(start=START):
    """The walk start that walk.dat gives for a record whose first walked hold begins at `start`.

    Its last sample, one grid step before the next hold, is where the bench's
    hold ends as bit 0 starts to move.
    """
    return start - GRID - linearity.BIT0_DELAY


def full_walk(volts, **settle):
    rows = walk_rows(volts, list(range(256)), **settle)
    return rows, 0, walk_start(), rows[-1][0]


def readings(path):
    table = read_table(path)
    return linearity.hold_readings(table["scale"], linearity.pin_codes(table),
                                   {"vout": table["vout"], "vref": table["vref"]})


def merged(folder):
    return linearity.walk_readings(read_tables(folder / "linearity.dat"),
                                   linearity.read_attempts(folder / "walk.dat"))


def last(reading):
    return reading.vout[2]


def outputs(reading):
    return reading.vout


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
        linearity.endpoint_errors([1.0 - LSB * code for code in range(256)])


# walk order

def test_gray_walk_is_indexed_by_code(tmp_path):
    volts = [code * LSB + (0.002 if code >= 128 else 0.0) for code in range(256)]
    order = [gray(step) for step in range(256)]
    write_walk(tmp_path / "l.dat", volts, order)
    found = readings(tmp_path / "l.dat")
    assert [reading.code for reading in found] == order
    assert linearity.bits_changed(found) == 1
    assert linearity.by_code(found, last) == pytest.approx(volts, abs=1e-12)
    inl, dnl = linearity.endpoint_errors(linearity.by_code(found, last))
    lsb = (volts[-1] - volts[0]) / 255
    assert dnl[127] == pytest.approx((0.006 / lsb) - 1, rel=1e-6)
    assert dnl[126] == pytest.approx((0.004 / lsb) - 1, rel=1e-6)


def test_gray_and_binary_walks_agree(tmp_path):
    volts = bowed(0.6)
    write_walk(tmp_path / "gray.dat", volts, [gray(step) for step in range(256)])
    write_walk(tmp_path / "binary.dat", volts, list(range(256)))
    gray_volts = linearity.by_code(readings(tmp_path / "gray.dat"), last)
    binary_volts = linearity.by_code(readings(tmp_path / "binary.dat"), last)
    assert gray_volts == pytest.approx(binary_volts, abs=1e-12)
    assert linearity.bits_changed(readings(tmp_path / "binary.dat")) == 8


def test_walk_order_taken_as_code_order_would_differ(tmp_path):
    # Guards the indexing: the same readings in walk order give another INL.
    volts = bowed(0.6)
    write_walk(tmp_path / "l.dat", volts, [gray(step) for step in range(256)])
    found = readings(tmp_path / "l.dat")
    assert linearity.by_code(found, last) != pytest.approx([last(reading) for reading in found], abs=1e-6)


def test_reading_is_the_end_of_the_hold(tmp_path):
    volts = bowed(0.0)
    order = [gray(step) for step in range(256)]
    write_walk(tmp_path / "l.dat", volts, order, tau=40e-9)
    found = readings(tmp_path / "l.dat")
    # After five 50 ns samples a 40 ns step is exp(-250/40) of the way from
    # the last code, one window earlier exp(-200/40), two earlier exp(-150/40).
    step = found[129]
    change = volts[step.code] - volts[found[128].code]
    for index, ns in enumerate((150, 200, 250)):
        assert step.vout[index] == pytest.approx(volts[step.code] - change * math.exp(-ns / 40), rel=1e-9)


# settling

@pytest.mark.parametrize("series, left", [
    ([0.0, 1.0, 1.5], 0.5),
    ([0.0, -1.0, -1.5], 0.5),
    ([1.0, 1.2, 1.24], 0.01),
    ([1.0, 1.0, 1.0], 0.0),
])
def test_residual_of_a_geometric_settling(series, left):
    assert linearity.residual(series) == pytest.approx(left, rel=1e-9)


@pytest.mark.parametrize("series", [[0.0, 1.0, 3.0], [0.0, 0.0, 1.0], [0.0, 1.0, 2.0], [0.0, -1.0, -2.5]])
def test_residual_of_a_drift_that_does_not_decay_is_unbounded(series):
    assert linearity.residual(series) == math.inf


@pytest.mark.parametrize("series, left", [
    ([0.0, 1.0, 0.5], 1.0),
    ([0.0, -0.3, 0.1], 0.4),
    ([-0.0001, -0.0012, 0.0], 0.0012),
])
def test_residual_of_a_ringing_tail_is_its_larger_change(series, left):
    assert linearity.residual(series) == pytest.approx(left, rel=1e-9)


def test_ringing_hold_over_the_limit_fails():
    # A swing of 0.06 LSB then 0.03 LSB back about the final value.
    reading = linearity.Reading(4, 1e-6, [1.0, 1.0 + 0.06 * LSB, 1.0 + 0.03 * LSB], [1.0] * 3)
    with pytest.raises(MeasureError, match="code 4 still moves: 0.0600 LSB"):
        linearity.unsettled([reading], outputs, LSB)


def hold_ending(tau, moved_lsb, code=9):
    """A reading whose output moved by moved_lsb over its last 50 ns, settling with time constant tau."""
    ratio = math.exp(-SETTLE / tau)
    last_change = moved_lsb * LSB
    values = [1.0, 1.0 + last_change / ratio, 1.0 + last_change / ratio + last_change]
    return linearity.Reading(code, 1e-6, values, [1.0, 1.0, 1.0])


SETTLE = linearity.SETTLE_WINDOW


def test_slow_settling_fails_on_the_error_left():
    # 0.04 LSB in the last 50 ns with a 230 ns time constant leaves 0.16 LSB.
    with pytest.raises(MeasureError, match="code 9 still moves: 0.16"):
        linearity.unsettled([hold_ending(230e-9, 0.04)], outputs, LSB)


def test_fast_settling_passes():
    code, left = linearity.unsettled([hold_ending(13e-9, 0.04)], outputs, LSB)
    assert left == pytest.approx(0.04 * math.exp(-50 / 13) / (1 - math.exp(-50 / 13)), rel=1e-6)


def test_change_under_the_noise_floor_that_does_not_decay_counts_as_left():
    reading = linearity.Reading(3, 1e-6, [1.0, 1.0, 1.0 + 0.5 * linearity.NOISE_LSB * LSB], [1.0] * 3)
    assert linearity.unsettled([reading], outputs, LSB) == (3, pytest.approx(0.5 * linearity.NOISE_LSB))


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_unsettled_picks_the_worst_in_both_orders(first, second):
    found = [hold_ending(50e-9, first, code=5), hold_ending(50e-9, second, code=6)]
    code, left = linearity.unsettled(found, outputs, LSB, limit=1)
    assert left == pytest.approx(max(first, second) * math.exp(-1) / (1 - math.exp(-1)), rel=1e-6)
    assert code == (6 if second > first else 5)


def test_unsettled_walk_fails(tmp_path):
    write_walk(tmp_path / "l.dat", bowed(0.0), [gray(step) for step in range(256)], tau=60e-9)
    with pytest.raises(MeasureError, match="code 192 still moves"):
        linearity.unsettled(readings(tmp_path / "l.dat"), outputs, LSB)


def test_settled_walk_passes_and_names_the_worst(tmp_path):
    write_walk(tmp_path / "l.dat", bowed(0.0), [gray(step) for step in range(256)], tau=20e-9)
    code, left = linearity.unsettled(readings(tmp_path / "l.dat"), outputs, LSB)
    moved = 128 * (math.exp(-10) - math.exp(-12.5))
    assert code == 192
    assert left == pytest.approx(moved * math.exp(-2.5) / (1 - math.exp(-2.5)), rel=1e-6)


# holds

def test_walk_of_one_sample_holds_fails(tmp_path):
    write_walk(tmp_path / "l.dat", bowed(0.0), [gray(step) for step in range(256)], hold=GRID)
    found = readings(tmp_path / "l.dat")
    assert [reading.code for reading in found] == [0]
    with pytest.raises(MeasureError, match="255 codes missing, first 1"):
        linearity.by_code(found, last)


def test_hold_too_short_to_judge_fails(tmp_path):
    write_walk(tmp_path / "l.dat", bowed(0.0), list(range(256)), hold=2 * GRID)
    with pytest.raises(MeasureError, match="too short to judge its settling"):
        readings(tmp_path / "l.dat")


def test_codes_passed_in_a_carry_are_skipped():
    # Bits 0 and 1 move 3 ns apart from code 1 to 2, passing code 0 on the way.
    times = [0.0, 100e-9, 200e-9, 250e-9, 253e-9, 300e-9, 400e-9, 500e-9]
    codes = [1, 1, 1, 1, 0, 2, 2, 2]
    values = [1.0, 1.0, 1.0, 1.0, 0.0, 2.0, 2.0, 2.0]
    found = linearity.hold_readings(times, codes, {"vout": values, "vref": [1.0] * 8})
    assert [(reading.code, last(reading)) for reading in found] == [(1, 1.0), (2, 2.0)]


def test_no_hold_at_all_fails():
    with pytest.raises(MeasureError, match="no code is held for 50 ns"):
        linearity.hold_readings([0.0, 10e-9, 20e-9], [0, 1, 2], {"vout": [0.0, 1.0, 2.0], "vref": [1.0] * 3})


def test_code_held_twice_fails(tmp_path):
    order = [gray(step) for step in range(256)]
    order[200] = order[100]
    write_walk(tmp_path / "l.dat", bowed(0.0), order)
    with pytest.raises(MeasureError, match=f"code {order[100]} is held twice"):
        linearity.by_code(readings(tmp_path / "l.dat"), last)


def test_walk_that_stops_early_fails(tmp_path):
    write_walk(tmp_path / "l.dat", bowed(0.0), [gray(step) for step in range(200)])
    with pytest.raises(MeasureError, match="56 codes missing"):
        linearity.by_code(readings(tmp_path / "l.dat"), last)


def test_dead_code_pins_fail(tmp_path):
    write_table(tmp_path / "l.dat", HEADER, [[index * GRID, 0.0, 1.0] + [0.0] * 8 for index in range(10)])
    with pytest.raises(MeasureError, match="no code pin"):
        readings(tmp_path / "l.dat")


# figures

def test_main_prints_both_figures(run_folder, capsys):
    volts = [LSB * (code + (0.5 if code >= 128 else 0.0)) for code in range(256)]
    rows = walk_rows(volts, [gray(step) for step in range(256)])
    write_attempts(run_folder, [(rows, 0, walk_start(), rows[-1][0])])
    linearity.main()
    out = capsys.readouterr().out
    lsb = 1 + 0.5 / 255
    assert float(out.split("dnl_lsb = ")[1].split()[0]) == pytest.approx(1.5 / lsb - 1, rel=1e-5)
    assert float(out.split("inl_lsb = ")[1].split()[0]) == pytest.approx(128.5 / lsb - 128, rel=1e-5)


def test_vref_drift_is_divided_out(run_folder):
    # VREF rises 0.1% over the walk: in volts that bows the line by 0.064 LSB.
    volts = [LSB * code for code in range(256)]
    end = START + 256 * HOLD
    write_attempts(run_folder, [full_walk(volts, vref=lambda t: 1.0 + 1e-3 * t / end)])
    found = merged(run_folder)
    ratio_inl, _ = linearity.endpoint_errors(linearity.by_code(found, lambda reading: reading.ratio[2]))
    volt_inl, _ = linearity.endpoint_errors(linearity.by_code(found, last))
    assert max(map(abs, ratio_inl)) < 1e-6
    assert linearity.worst(volt_inl) == pytest.approx(-0.0637, abs=0.002)


def test_vref_of_zero_in_power_down_is_not_divided(run_folder, capsys):
    volts = bowed(0.3)
    rows, first, start, stop = full_walk(volts)
    for row in rows[:3]:
        row[2] = 0.0
    rows[3][2] = -0.0
    write_attempts(run_folder, [(rows, first, start, stop)])
    linearity.main()
    assert "inl_lsb = " in capsys.readouterr().out


def test_vref_down_at_a_reading_fails(run_folder):
    rows, first, start, stop = full_walk(bowed(0.0), vref=lambda t: 0.0 if t > START + 100 * HOLD else 1.0)
    write_attempts(run_folder, [(rows, first, start, stop)])
    with pytest.raises(MeasureError, match="VREF is 0.0000 V at code 100"):
        linearity.main()


def test_vref_step_at_a_reading_fails(run_folder):
    # 0.1 mV of VREF at code 128 would hide 0.012 LSB there.
    rows, first, start, stop = full_walk(bowed(0.0), vref=lambda t: 1.0001 if t > START + 128 * HOLD else 1.0)
    write_attempts(run_folder, [(rows, first, start, stop)])
    with pytest.raises(MeasureError, match="VREF steps by .* uV at code 127"):
        linearity.main()


# walks in several attempts

def stopped_walk(volts, stop_code, cut=60e-9, garbage=0.5, **settle):
    """A binary walk that stops `cut` into the hold of stop_code, with its output off by half an LSB."""
    rows = walk_rows(volts, list(range(256)), **settle)
    end = START + (stop_code + 1) * HOLD
    kept = [row for row in rows if row[0] < end - HOLD + cut]
    kept[-1][1] += garbage * LSB
    return kept, 0, walk_start(), rows[-1][0]


def restart(volts, first, start, **settle):
    """A walk from code first whose first hold runs from 0 to start + one hold."""
    rows = walk_rows(volts, list(range(first, 256)), **settle)
    shift = start - START
    rows = [[row[0] + shift] + row[1:] for row in rows]
    rows = [[t, volts[first] * settle.get("vref", lambda t: 1.0)(t), settle.get("vref", lambda t: 1.0)(t)]
            + pins(first) for t in [index * GRID for index in range(int(round(shift / GRID)))]] + rows
    return rows, first, walk_start(start), rows[-1][0]


def test_stopped_attempt_is_resumed_from_its_code(run_folder, capsys):
    volts = bowed(0.6)
    write_attempts(run_folder, [stopped_walk(volts, 100), restart(volts, 100, START + 10e-6)])
    linearity.main()
    out = capsys.readouterr().out
    inl, dnl = linearity.endpoint_errors(volts)
    assert "2 attempt(s) from codes [0, 100]" in out
    assert float(out.split("inl_lsb = ")[1].split()[0]) == pytest.approx(max(map(abs, inl)), rel=1e-6)
    assert float(out.split("dnl_lsb = ")[1].split()[0]) == pytest.approx(max(map(abs, dnl)), rel=1e-6)


def test_cut_hold_is_dropped_not_read(run_folder):
    volts = bowed(0.0)
    write_attempts(run_folder, [stopped_walk(volts, 100, garbage=5), restart(volts, 100, START + 10e-6)])
    found = merged(run_folder)
    assert [reading.code for reading in found].count(100) == 1
    assert linearity.by_code(found, last)[100] == pytest.approx(volts[100], abs=1e-12)


def test_stop_at_the_reading_keeps_the_hold(run_folder):
    # The walk stops at the breakpoint where bit 0 starts to move from 111
    # to 112, the instant at which the hold of 111 is read.
    volts = bowed(0.3)
    rows, first, start, stop = full_walk(volts)
    end = START + 112 * HOLD
    kept = [row for row in rows if row[0] <= end + 1e-15]
    write_attempts(run_folder, [(kept, first, start, stop), restart(volts, 112, START + 10e-6)])
    assert linearity.by_code(merged(run_folder), last) == pytest.approx(volts, abs=1e-9)


def test_stop_inside_a_carry_keeps_the_hold_before_it(run_folder):
    # The first attempt stops 5 ns into the carry from 63 to 64, with only bits 0 to 4 down.
    volts = bowed(0.3)
    rows = walk_rows(volts, list(range(64)))
    end = rows[-1][0]
    for delay in (3e-9, 5e-9):
        rows.append([end + delay, 0.7 * volts[63], 1.0] + pins(32))
    write_attempts(run_folder, [(rows, 0, walk_start(), START + 256 * HOLD), restart(volts, 64, START + 10e-6)])
    assert linearity.by_code(merged(run_folder), last) == pytest.approx(volts, abs=1e-9)


def test_attempt_stopped_in_the_hold_of_code_0_is_resumed(run_folder, capsys):
    # The first attempt stops where bit 0 starts to move from 0 to 1, so none
    # of its pins is ever high, and the second walks on from code 1.
    volts = bowed(0.4)
    rows, first, start, stop = full_walk(volts)
    rows = [row for row in rows if row[0] <= START + HOLD - GRID + 1e-15]
    assert max(max(row[3:]) for row in rows) < 0.5
    write_attempts(run_folder, [(rows, first, start, stop), restart(volts, 1, START + 10e-6)])
    linearity.main()
    out = capsys.readouterr().out
    inl, _ = linearity.endpoint_errors(volts)
    assert "2 attempt(s) from codes [0, 1]" in out
    assert float(out.split("inl_lsb = ")[1].split()[0]) == pytest.approx(max(map(abs, inl)), rel=1e-6)


def test_last_attempt_that_stops_leaves_codes_missing(run_folder):
    write_attempts(run_folder, [stopped_walk(bowed(0.0), 200)])
    with pytest.raises(MeasureError, match="56 codes missing, first 200"):
        linearity.main()


def drift(t):
    """VREF still rising after the start-up, by 4 mV us over the time since an instant 10 us before 0."""
    return 1.0 - 4e-9 / (t + 10e-6)


def cut(attempt, code, into=60e-9):
    """An attempt's record stopped `into` the hold of code."""
    rows, first, start, stop = attempt
    end = start + linearity.BIT0_DELAY + (code - first) * HOLD + into
    return [row for row in rows if row[0] < end], first, start, stop


def test_three_attempts_of_one_die_with_drift_pass(run_folder):
    volts = bowed(0.2)
    write_attempts(run_folder, [
        cut(full_walk(volts, vref=drift), 60),
        cut(restart(volts, 60, START + 10e-6, vref=drift), 110),
        restart(volts, 110, START + 20e-6, vref=drift),
    ])
    found = merged(run_folder)
    assert linearity.by_code(found, lambda reading: reading.ratio[2]) == pytest.approx(volts, rel=1e-9)


@pytest.mark.parametrize("offset, same", [(20e-6, True), (1e-3, False)])
def test_attempts_must_simulate_one_die(run_folder, offset, same):
    volts = bowed(0.0)
    write_attempts(run_folder, [stopped_walk(volts, 100),
                                restart(volts, 100, START + 10e-6, vref=lambda t: 1.0 + offset)])
    if same:
        linearity.main()
    else:
        with pytest.raises(MeasureError, match="differs by 1.000 mV between attempts"):
            linearity.main()


def test_attempt_that_stops_before_its_first_hold_ends_fails(run_folder):
    volts = bowed(0.0)
    rows, first, start, stop = restart(volts, 100, START + 10e-6)
    rows = [row for row in rows if row[0] < START]
    write_attempts(run_folder, [stopped_walk(volts, 100), (rows, first, start, stop)])
    with pytest.raises(MeasureError, match="attempt 2 stopped at .* before its first hold ended"):
        linearity.main()


def test_attempt_count_must_match_records(run_folder):
    write_attempts(run_folder, [full_walk(bowed(0.0))])
    with (run_folder / "walk.dat").open("a") as walk:
        walk.write("2 100 1e-06 2.5e-07 7.2e-05 7.2e-05\n")
    with pytest.raises(MeasureError, match="1 records for 2 attempts"):
        linearity.main()


def test_first_code_must_match_walk_file(run_folder):
    rows, first, start, stop = full_walk(bowed(0.0))
    rows = walk_rows(bowed(0.0), list(range(5, 256)))
    write_attempts(run_folder, [(rows, 7, start, rows[-1][0])])
    with pytest.raises(MeasureError, match="holds code 5 first, walk.dat says 7"):
        linearity.main()


# missing and garbled input

def test_main_fails_without_walk_file(run_folder):
    write_attempts(run_folder, [full_walk(bowed(0.0))])
    (run_folder / "walk.dat").unlink()
    with pytest.raises(MeasureError, match="walk.dat: missing"):
        linearity.main()


@pytest.mark.parametrize("line", ["1 0 1e-06 2.5e-07 oops 7e-05", "1 0 1e-06 2.5e-07 7e-05", "1 0 1e-06 nan 7e-05 7e-05"])
def test_main_fails_on_garbled_walk_file(run_folder, line):
    write_attempts(run_folder, [full_walk(bowed(0.0))])
    (run_folder / "walk.dat").write_text("attempt first start hold end stop\n" + line + "\n")
    with pytest.raises(MeasureError, match="not six numbers"):
        linearity.main()


def test_main_fails_on_old_walk_header(run_folder):
    write_attempts(run_folder, [full_walk(bowed(0.0))])
    (run_folder / "walk.dat").write_text("attempt first end stop\n1 0 7e-05 7e-05\n")
    with pytest.raises(MeasureError, match="no header line"):
        linearity.main()


def test_main_fails_without_data(run_folder):
    (run_folder / "walk.dat").write_text("attempt first start hold end stop\n1 0 1e-06 2.5e-07 7e-05 7e-05\n")
    with pytest.raises(MeasureError, match="linearity.dat: missing"):
        linearity.main()


def test_main_fails_without_code_pins(run_folder):
    (run_folder / "walk.dat").write_text("attempt first start hold end stop\n1 0 1e-06 2.5e-07 5e-08 5e-08\n")
    write_table(run_folder / "linearity.dat", ["time", "vout", "vref"], [[0, 0.0, 1.0], [GRID, 0.0, 1.0]])
    with pytest.raises(MeasureError, match="no column code0"):
        linearity.main()


def test_main_fails_on_garbled_table(run_folder):
    (run_folder / "walk.dat").write_text("attempt first start hold end stop\n1 0 1e-06 2.5e-07 7e-05 7e-05\n")
    (run_folder / "linearity.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        linearity.main()
