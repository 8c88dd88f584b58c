"""Endpoint INL and DNL of a code walk."""

import math

import pytest

from conftest import CASES, write_table
from measure import linearity
from measure.data import MeasureError

VDDD = 1.2
GRID = 50e-9
HOLD = 250e-9
START = 1e-6


def gray(step):
    return step ^ (step >> 1)


def bowed(bow):
    return [0.004 * (code + 4 * bow * code * (255 - code) / 255 ** 2) for code in range(256)]


def walk_rows(volts, order, tau=5e-9, hold=HOLD):
    """Rows of a walk on the bench's grid, each code settling from the one before."""
    samples = int(round(hold / GRID))
    rows, previous, t = [], volts[order[0]], 0.0
    for index in range(int(round(START / GRID))):
        rows.append((t, volts[order[0]], 0))
        t += GRID
    for step, code in enumerate(order):
        target = volts[code]
        begin = previous if step else target
        for sample in range(1, samples + 1):
            value = target + (begin - target) * math.exp(-sample * GRID / tau)
            rows.append((t, value, code))
            t += GRID
        previous = target
    return [[t, value] + [VDDD if (code >> bit) & 1 else 0.0 for bit in range(8)] for t, value, code in rows]


def write_walk(path, volts, order, **settle):
    header = ["time", "vout"] + [f"code{bit}" for bit in range(8)]
    write_table(path, header, walk_rows(volts, order, **settle))


def readings(path):
    table = linearity.read_table(path)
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


def test_one_sample_hold_fails(tmp_path):
    write_walk(tmp_path / "l.dat", bowed(0.0), [gray(step) for step in range(256)], hold=GRID)
    with pytest.raises(MeasureError, match="lasts one sample"):
        readings(tmp_path / "l.dat")


def test_dead_code_pins_fail(tmp_path):
    header = ["time", "vout"] + [f"code{bit}" for bit in range(8)]
    write_table(tmp_path / "l.dat", header, [[index * GRID, 0.0] + [0.0] * 8 for index in range(10)])
    with pytest.raises(MeasureError, match="no code pin"):
        readings(tmp_path / "l.dat")


def test_main_prints_both_figures(run_folder, capsys):
    volts = [0.004 * (code + (0.5 if code >= 128 else 0.0)) for code in range(256)]
    write_walk(run_folder / "linearity.dat", volts, [gray(step) for step in range(256)])
    linearity.main()
    out = capsys.readouterr().out
    lsb = 1 + 0.5 / 255
    assert float(out.split("dnl_lsb = ")[1].split()[0]) == pytest.approx(1.5 / lsb - 1, rel=1e-5)
    assert float(out.split("inl_lsb = ")[1].split()[0]) == pytest.approx(128.5 / lsb - 128, rel=1e-5)


def test_main_fails_without_data(run_folder):
    with pytest.raises(MeasureError, match="missing"):
        linearity.main()


def test_main_fails_without_code_pins(run_folder):
    write_table(run_folder / "linearity.dat", ["time", "vout"], [[0, 0.0], [GRID, 0.0]])
    with pytest.raises(MeasureError, match="no column code0"):
        linearity.main()


def test_main_fails_on_garbled_table(run_folder):
    (run_folder / "linearity.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        linearity.main()
