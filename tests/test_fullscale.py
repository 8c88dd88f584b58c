"""Full scale after a PD release, with start-up and saturation checks."""

import math

import pytest

from conftest import write_table
from measure import fullscale
from measure.data import MeasureError

STEP = 20e-9
END = 17e-6
RAMP = 2e-6
RELEASE = 7e-6
VDDA = 3.3
VDDD = 1.2
VREF = 1.045
FULL_SCALE = 0.9987
MARGINS = {
    "master_source": (0.40, 0.29),
    "master_cascode": (0.55, 0.25),
    "unit_source": (0.41, 0.29),
    "unit_cascode": (1.30, 0.22),
}


def settle(final, start, tau):
    def value(t):
        return 0.0 if t < start else final * (1 - math.exp(-(t - start) / tau))
    return value


class Record:
    def __init__(self, end=END):
        self.times = [STEP * index for index in range(int(round(end / STEP)) + 1)]
        self.release = RELEASE
        self.vref = settle(VREF, RELEASE + 0.5e-6, 0.4e-6)
        self.vout = settle(FULL_SCALE, RELEASE + 2e-6, 0.5e-6)
        self.released = lambda t: VDDA if t >= RELEASE + 0.8e-6 else 0.0
        self.margins = dict(MARGINS)

    def vdda(self, t):
        return VDDA * min(1.0, t / RAMP)

    def pd(self, t):
        return 0.0 if t >= self.release else VDDD * min(1.0, t / RAMP)

    def write(self, path):
        header = ["time"] + fullscale.COLUMNS
        rows = []
        for t in self.times:
            row = [t, self.vdda(t), self.pd(t), self.vref(t), self.vout(t), self.released(t)]
            for name in fullscale.DEVICES:
                row += list(self.margins[name])
            rows.append(row)
        write_table(path, header, rows)


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def run_main(folder, record, capsys):
    record.write(folder / "fullscale.dat")
    fullscale.main()
    return figures(capsys.readouterr().out)


def test_known_full_scale_and_margins(run_folder, capsys):
    found = run_main(run_folder, Record(), capsys)
    assert found["fs_v"] == pytest.approx(FULL_SCALE, abs=2e-6)
    for name, (vds, vdss) in MARGINS.items():
        assert found[f"margin_{name}_mv"] == pytest.approx(1e3 * (vds - vdss), abs=1e-6)


def test_margins_follow_each_device(run_folder, capsys):
    record = Record()
    record.margins["unit_cascode"] = (0.30, 0.35)
    record.margins["master_source"] = (0.35, 0.30)
    found = run_main(run_folder, record, capsys)
    assert found["margin_unit_cascode_mv"] == pytest.approx(-50, abs=1e-6)
    assert found["margin_master_source_mv"] == pytest.approx(50, abs=1e-6)
    assert found["margin_unit_source_mv"] == pytest.approx(120, abs=1e-6)


def test_output_read_at_the_end(run_folder, capsys):
    record = Record()
    record.vout = lambda t: 0.0 if t < RELEASE + 2e-6 else 1.002 - 0.001 * (t > 12e-6)
    found = run_main(run_folder, record, capsys)
    assert found["fs_v"] == pytest.approx(1.001, abs=1e-6)


def test_output_still_moving_fails(run_folder):
    record = Record()
    record.vout = settle(FULL_SCALE, RELEASE + 6e-6, 2e-6)
    record.write(run_folder / "fullscale.dat")
    with pytest.raises(MeasureError, match="VOUT still moves"):
        fullscale.main()


@pytest.mark.parametrize("released, message", [
    (lambda t: 0.0, "released 0 times"),
    (lambda t: VDDA if RELEASE + 0.8e-6 <= t < RELEASE + 1.5e-6 or t >= RELEASE + 2e-6 else 0.0,
     "released 2 times"),
    (lambda t: VDDA if RELEASE + 0.8e-6 <= t < RELEASE + 5e-6 else 0.0, "armed again"),
])
def test_start_up_must_release_once(run_folder, released, message):
    record = Record()
    record.released = released
    record.write(run_folder / "fullscale.dat")
    with pytest.raises(MeasureError, match=message):
        fullscale.main()


def test_dead_reference_fails(run_folder):
    record = Record()
    record.vref = lambda t: 0.002
    record.write(run_folder / "fullscale.dat")
    with pytest.raises(MeasureError, match="VREF ends at 0.0020 V"):
        fullscale.main()


@pytest.mark.parametrize("dip_at", [END - 1.9e-6, END - 0.1e-6])
def test_vref_excursion_in_the_window_fails(run_folder, dip_at):
    record = Record()
    settled = record.vref
    record.vref = lambda t: settled(t) * (0.98 if abs(t - dip_at) < 0.05e-6 else 1.0)
    record.write(run_folder / "fullscale.dat")
    with pytest.raises(MeasureError, match="VREF moves by"):
        fullscale.main()


def test_vref_excursion_before_the_window_passes(run_folder, capsys):
    record = Record()
    settled = record.vref
    record.vref = lambda t: settled(t) * (0.98 if abs(t - 12e-6) < 0.05e-6 else 1.0)
    assert "fs_v" in run_main(run_folder, record, capsys)


def test_pd_low_at_power_up_fails(run_folder):
    record = Record()
    record.release = 1e-6
    record.write(run_folder / "fullscale.dat")
    with pytest.raises(MeasureError, match="PD is not high when VDDA is up"):
        fullscale.main()


def test_pd_never_released_fails(run_folder):
    record = Record()
    record.release = END + 1e-6
    record.write(run_folder / "fullscale.dat")
    with pytest.raises(MeasureError, match="PD is never released"):
        fullscale.main()


def test_short_run_fails(run_folder):
    record = Record(end=RELEASE + 5e-6)
    record.write(run_folder / "fullscale.dat")
    with pytest.raises(MeasureError, match="after the PD release"):
        fullscale.main()


def test_missing_record_fails(run_folder):
    with pytest.raises(MeasureError, match="fullscale.dat: missing"):
        fullscale.main()


def write_edited(run_folder, line, old, new):
    """Write a good record, then replace the first `old` in one line."""
    path = run_folder / "fullscale.dat"
    Record().write(path)
    lines = path.read_text().splitlines()
    lines[line] = lines[line].replace(old, new, 1)
    path.write_text("\n".join(lines) + "\n")


def test_missing_column_fails(run_folder):
    write_edited(run_folder, 0, "[vdss]", "[vth]")
    with pytest.raises(MeasureError, match="no column"):
        fullscale.main()


def test_garbled_line_fails(run_folder):
    write_edited(run_folder, 400, " ", " x")
    with pytest.raises(MeasureError, match="not a number"):
        fullscale.main()
