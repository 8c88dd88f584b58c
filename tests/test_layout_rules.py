"""Tests of the own layout rules on small drawn layouts."""

import math
import shutil
import subprocess

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import ROOT

DECK = ROOT / "rules" / "patina.drc"
KLAYOUT = shutil.which("klayout")

ACTIV, PSD, CONT, NWELL = (1, 0), (14, 0), (6, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def draw(path, shapes):
    """Write a one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_rules(tmp_path, gds, top="probe"):
    """Run the deck and return the number of markers of each rule."""
    if KLAYOUT is None:
        raise RuntimeError("klayout is not installed")
    report = tmp_path / "rules.lyrdb"
    result = subprocess.run([KLAYOUT, "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
                             "-rd", f"report={report}"], capture_output=True, text=True)
    if result.returncode != 0 or not report.is_file():
        raise RuntimeError(f"rule deck failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    database = rdb.ReportDatabase("")
    database.load(str(report))
    return {category.name(): category.num_items() for category in database.each_category()}


def tie(x, y, contact=True):
    shapes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]
    if contact:
        shapes.append((CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58))
    return shapes


def n_plus(x, y, size=1.0):
    return [(ACTIV, x, y, x + size, y + size)]


def lines(layer, width, run, space, second_width=0.2):
    """A line of `width` and a second line beside it, both `run` long."""
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + second_width, run)]


# Substrate ties, LU.b
@pytest.mark.parametrize("reach, markers", [(19.9, 0), (20.1, 1)])
def test_latchup_along_an_axis(tmp_path, reach, markers):
    # far edge of the N+ area at `reach` from the tie's right edge
    gds = draw(tmp_path / "axis.gds", tie(0, 0) + n_plus(1 + reach - 1, 0))
    assert run_rules(tmp_path, gds)["LU.b"] == markers


@pytest.mark.parametrize("reach, markers", [(19.8, 0), (20.3, 1)])
def test_latchup_on_the_diagonal(tmp_path, reach, markers):
    # A square sizing of the ties would pass both, since 20.3 um on the diagonal is 14.4 um in x and y.
    step = reach / math.sqrt(2)
    gds = draw(tmp_path / "diagonal.gds", tie(0, 0) + n_plus(1 + step - 0.5, 1 + step - 0.5, 0.5))
    assert run_rules(tmp_path, gds)["LU.b"] == markers


def test_uncontacted_tie_does_not_count(tmp_path):
    gds = draw(tmp_path / "open.gds", tie(0, 0, contact=False) + n_plus(5, 0))
    assert run_rules(tmp_path, gds)["LU.b"] == 1


def test_n_plus_in_a_well_is_exempt(tmp_path):
    gds = draw(tmp_path / "well.gds", tie(0, 0) + n_plus(40, 0) + [(NWELL, 39, -1, 42, 2)])
    assert run_rules(tmp_path, gds)["LU.b"] == 0


# Wide-metal spacing
@pytest.mark.parametrize("layer, rule, width, space, markers", [
    (METAL1, "M1.wide", 0.31, 0.21, 1),
    (METAL1, "M1.wide", 0.31, 0.23, 0),
    (METAL1, "M1.wide", 0.30, 0.21, 0),
    (METAL2, "M2.wide", 0.40, 0.23, 1),
    (METAL2, "M2.wide", 0.40, 0.25, 0),
    (METAL3, "M3.wide", 0.38, 0.23, 0),
])
def test_wide_line_space(tmp_path, layer, rule, width, space, markers):
    gds = draw(tmp_path / "wide.gds", lines(layer, width, 2.0, space))
    assert run_rules(tmp_path, gds)[rule] == markers


def test_short_run_is_exempt(tmp_path):
    gds = draw(tmp_path / "short.gds", lines(METAL1, 0.5, 0.9, 0.20))
    assert run_rules(tmp_path, gds)["M1.wide"] == 0


@pytest.mark.parametrize("space, markers", [(0.55, 1), (0.65, 0)])
def test_very_wide_line_space(tmp_path, space, markers):
    gds = draw(tmp_path / "wide10.gds", lines(METAL3, 10.1, 11.0, space, second_width=1.0))
    counts = run_rules(tmp_path, gds)
    assert counts["M3.wide10"] == markers
    assert counts["M3.wide"] == 0


@pytest.mark.parametrize("space, markers", [(4.9, 1), (5.1, 0)])
def test_top_metal_space(tmp_path, space, markers):
    gds = draw(tmp_path / "top.gds", lines(TOPMETAL2, 5.1, 51.0, space, second_width=2.0))
    assert run_rules(tmp_path, gds)["TM2.wide"] == markers


# Inputs that must fail
def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_rules(tmp_path, tmp_path / "absent.gds")


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(RuntimeError):
        run_rules(tmp_path, garbled)


def test_unknown_top_cell_fails(tmp_path):
    gds = draw(tmp_path / "named.gds", tie(0, 0))
    with pytest.raises(RuntimeError):
        run_rules(tmp_path, gds, top="absent")
