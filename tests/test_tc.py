"""Box temperature coefficient."""

import pytest

from conftest import CASES, write_table
from measure import tc
from measure.data import MeasureError


def linear(slope_ppm):
    return lambda t: 1.05 * (1 + slope_ppm * 1e-6 * (t - 27))


def sweeps(curve, cold_end=-40, hot_end=125):
    cold = list(range(27, cold_end - 1, -1))
    hot = list(range(27, hot_end + 1))
    return (cold, [curve(t) for t in cold]), (hot, [curve(t) for t in hot])


@pytest.mark.parametrize("slope", [30, -30, 60])
def test_linear_slope_gives_its_tc(slope):
    temps, volts = tc.join_sweeps(*sweeps(linear(slope)))
    assert tc.box_tc_ppm(temps, volts) == pytest.approx(abs(slope), rel=1e-9)


def test_bow_gives_known_box():
    bow = 2e-6
    temps, volts = tc.join_sweeps(*sweeps(lambda t: 1.05 - bow * (t - 27) ** 2))
    expected = bow * 98 ** 2 / (1.05 * 165) * 1e6
    assert tc.box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)


def test_order_of_points_does_not_matter():
    temps, volts = tc.join_sweeps(*sweeps(linear(45)))
    forward = tc.box_tc_ppm(temps, volts)
    backward = tc.box_tc_ppm(temps[::-1], volts[::-1])
    assert forward == backward == pytest.approx(45, rel=1e-9)


def test_sweep_stopped_early_fails():
    with pytest.raises(MeasureError, match="cold sweep stops"):
        tc.join_sweeps(*sweeps(linear(30), cold_end=-20))
    with pytest.raises(MeasureError, match="hot sweep stops"):
        tc.join_sweeps(*sweeps(linear(30), hot_end=100))


def test_sweep_run_inward_fails():
    cold, hot = sweeps(linear(30))
    inward = (cold[0][::-1], cold[1][::-1])
    with pytest.raises(MeasureError, match="starts at -40"):
        tc.join_sweeps(inward, hot)


def test_sweeps_that_disagree_fail():
    cold, hot = sweeps(linear(30))
    hot = (hot[0], [value + 0.01 for value in hot[1]])
    with pytest.raises(MeasureError, match="disagree"):
        tc.join_sweeps(cold, hot)


def test_main_prints_figure(run_folder, capsys):
    cold, hot = sweeps(linear(20))
    write_table(run_folder / "tc_cold.dat", ["temp-sweep", "v(vref)"], zip(*cold))
    write_table(run_folder / "tc_hot.dat", ["temp-sweep", "v(vref)"], zip(*hot))
    tc.main()
    assert "tc_ppm = 20" in capsys.readouterr().out


def test_main_fails_on_missing_or_short_sweep(run_folder):
    with pytest.raises(MeasureError, match="tc_cold.dat: missing"):
        tc.main()
    (run_folder / "tc_cold.dat").write_text((CASES / "tc_cold_short.dat").read_text())
    cold, hot = sweeps(linear(20))
    write_table(run_folder / "tc_hot.dat", ["temp-sweep", "v(vref)"], zip(*hot))
    with pytest.raises(MeasureError, match="cold sweep stops"):
        tc.main()
