"""Bandgap start-up time, overshoot and releases."""

import math

import pytest

from conftest import CASES, settling, write_table
from measure import startup
from measure.data import MeasureError

STEP = 0.05e-6
SUPPLY = 3.3


def run(vref_function, trigger_function, end=40e-6):
    times = [STEP * index for index in range(int(end / STEP) + 1)]
    return times, [vref_function(t) for t in times], [trigger_function(t) for t in times]


def pd_release(t):
    return SUPPLY if t < 2e-6 else 0.0


def pdb_release(t):
    return 0.0 if t < 2e-6 else SUPPLY


def supply_ramp(t):
    return min(SUPPLY, SUPPLY * t / 2e-6)


def peaking(final, peak, start, rise, tau):
    """Linear rise to `peak` over `rise`, then an exponential fall to `final`."""
    def value(t):
        if t < start:
            return 0.0
        if t < start + rise:
            return peak * (t - start) / rise
        return final + (peak - final) * math.exp(-(t - start - rise) / tau)
    return value


def pulses(edges, high=1.0):
    """Released node as a fraction of the supply, toggling at each time in `edges`."""
    def fraction(t):
        return high if sum(t >= edge for edge in edges) % 2 else 0.0
    return fraction


def released_node(fraction, supply):
    return lambda t: fraction(t) * supply(t)


# start-up time
def test_release_time_is_known():
    times, vref, pd = run(settling(1.06, 2e-6, 1e-6), pd_release)
    found = startup.start_time(times, vref, pd, 1.06)
    assert found == pytest.approx(1e-6 * math.log(100), rel=0.02)


def test_slower_start_reads_longer():
    times, fast, pd = run(settling(1.06, 2e-6, 1e-6), pd_release)
    _, slow, _ = run(settling(1.06, 2e-6, 2e-6), pd_release)
    ratio = startup.start_time(times, slow, pd, 1.06) / startup.start_time(times, fast, pd, 1.06)
    assert ratio == pytest.approx(2, rel=0.03)


def test_circuit_that_never_starts_fails():
    times, vref, vdda = run(lambda t: 0.02, supply_ramp)
    with pytest.raises(MeasureError, match="outside 1.0 to 1.15"):
        startup.start_time(times, vref, vdda, 0.02)
    assert startup.start_time(times, vref, vdda, 1.06) >= startup.MIN_RUN_S


def test_short_run_fails():
    times, vref, pd = run(settling(1.06, 2e-6, 1e-6), pd_release, end=20e-6)
    with pytest.raises(MeasureError, match="after its trigger"):
        startup.start_time(times, vref, pd, 1.06)


# overshoot
def test_overshoot_is_known():
    _, vref, _ = run(peaking(1.05, 1.05 * 1.02, 2e-6, 1e-6, 1e-6), pd_release)
    assert startup.overshoot_pct(vref, 1.05) == pytest.approx(2.0, rel=1e-3)


def test_undershoot_is_no_overshoot():
    _, vref, _ = run(peaking(1.05, 1.05 * 0.98, 2e-6, 1e-6, 1e-6), pd_release)
    assert startup.overshoot_pct(vref, 1.05) == pytest.approx(0.0, abs=1e-9)


def test_dead_reference_reads_negative():
    _, vref, _ = run(lambda t: 0.02, pd_release)
    assert startup.overshoot_pct(vref, 1.05) == pytest.approx(100 * (0.02 - 1.05) / 1.05)


def test_final_value_is_the_settled_end_or_dc():
    _, vref, _ = run(settling(1.052, 2e-6, 1e-6), pd_release)
    assert startup.final_value(vref, 1.05) == pytest.approx(1.052)
    _, vref, _ = run(lambda t: 0.02, pd_release)
    assert startup.final_value(vref, 1.05) == 1.05


def test_overshoot_without_final_value_fails():
    _, vref, _ = run(settling(1.05, 2e-6, 1e-6), pd_release)
    with pytest.raises(MeasureError, match="not positive"):
        startup.overshoot_pct(vref, 0.0)


# releases
def test_one_release_on_the_ramp():
    times, released, vdda = run(released_node(pulses([3e-6]), supply_ramp), supply_ramp)
    assert startup.release_count(released, vdda) == 1


def test_toggling_injector_counts_each_release():
    fraction = pulses([3e-6, 3.4e-6, 3.8e-6, 4.2e-6, 4.6e-6])
    _, released, vdda = run(released_node(fraction, lambda t: SUPPLY), lambda t: SUPPLY)
    assert startup.release_count(released, vdda) == 3


def test_falling_edges_are_not_counted():
    # Three rises and two falls.
    fraction = pulses([3e-6, 4e-6, 5e-6, 6e-6, 7e-6])
    _, released, vdda = run(released_node(fraction, supply_ramp), supply_ramp)
    assert startup.release_count(released, vdda) == 3


def test_latch_that_powers_up_released_counts_once():
    _, released, vdda = run(released_node(pulses([0.0, 3e-6]), supply_ramp), supply_ramp)
    assert startup.release_count(released, vdda) == 1


def test_crossing_is_at_half_the_supply():
    for high, expected in ((0.4, 0), (0.6, 1)):
        _, released, vdda = run(released_node(pulses([3e-6], high), supply_ramp), supply_ramp)
        assert startup.release_count(released, vdda) == expected


def test_latch_that_never_releases_counts_zero():
    _, released, vdda = run(lambda t: 0.0, supply_ramp)
    assert startup.release_count(released, vdda) == 0


def test_dead_supply_fails():
    _, released, vdda = run(lambda t: 0.0, lambda t: 0.5)
    with pytest.raises(MeasureError, match="never reaches"):
        startup.release_count(released, vdda)


@pytest.mark.parametrize("overshoots, worst", [
    ((0.5, 3.0), 3.0), ((3.0, 0.5), 3.0), ((0.0, -99.0), -99.0), ((-99.0, 0.0), -99.0),
    ((3.0, -0.2), -0.2), ((-0.2, 3.0), -0.2),
])
def test_worst_overshoot_prefers_a_dead_run(overshoots, worst):
    assert startup.worst_overshoot(overshoots) == worst


@pytest.mark.parametrize("counts, worst", [
    ((1, 3), 3), ((3, 1), 3), ((0, 1), 0), ((1, 0), 0), ((0, 2), 2), ((1, 1), 1),
])
def test_worst_count_is_farthest_from_one(counts, worst):
    assert startup.worst_count(counts) == worst


# whole post-script
def write_ramp(folder, vref_function, fraction):
    times, vref, vdda = run(vref_function, supply_ramp)
    released = [fraction(t) * supply for t, supply in zip(times, vdda)]
    write_table(folder / "startup_ramp.dat", ["time", "v(vref)", "v(vdda)", startup.RELEASED],
                zip(times, vref, vdda, released))


def write_release(folder, vref_function, fraction):
    times, vref, pdb = run(vref_function, pdb_release)
    released = [fraction(t) * SUPPLY for t in times]
    write_table(folder / "startup_release.dat",
                ["time", "v(vref)", "v(pdb_hv)", "v(vdda)", startup.RELEASED],
                zip(times, vref, pdb, [SUPPLY] * len(times), released))


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value and " " not in name:
            found[name] = float(value)
    return found


def test_main_prints_worst_of_two(run_folder, capsys):
    write_table(run_folder / "startup_dc.dat", ["v(vref)"], [[1.06]])
    write_ramp(run_folder, peaking(1.06, 1.06 * 1.03, 1e-6, 2e-6, 3e-6), pulses([3e-6]))
    write_release(run_folder, peaking(1.06, 1.06 * 1.01, 2e-6, 1e-6, 1e-6),
                  pulses([3e-6, 3.5e-6, 4e-6]))
    startup.main()
    found = figures(capsys.readouterr().out)
    rise_time = 2e-6 + 3e-6 * math.log(100 * 0.03)
    assert found["start_us"] == pytest.approx(1e6 * rise_time, rel=0.02)
    assert found["overshoot_pct"] == pytest.approx(3.0, rel=1e-3)
    assert found["releases"] == 2

    write_ramp(run_folder, peaking(1.06, 1.06 * 1.01, 1e-6, 2e-6, 1e-6), pulses([3e-6]))
    write_release(run_folder, peaking(1.06, 1.06 * 1.04, 2e-6, 1e-6, 4e-6), pulses([]))
    startup.main()
    found = figures(capsys.readouterr().out)
    assert found["start_us"] == pytest.approx(1 + 4 * math.log(100 * 0.04), rel=0.02)
    assert found["overshoot_pct"] == pytest.approx(4.0, rel=1e-3)
    assert found["releases"] == 0


def test_main_fails_without_dc_point(run_folder):
    with pytest.raises(MeasureError, match="startup_dc.dat: missing"):
        startup.main()


def test_main_fails_without_released_node(run_folder):
    write_table(run_folder / "startup_dc.dat", ["v(vref)"], [[1.06]])
    times, vref, vdda = run(settling(1.06, 1e-6, 1e-6), supply_ramp)
    write_table(run_folder / "startup_ramp.dat", ["time", "v(vref)", "v(vdda)"],
                zip(times, vref, vdda))
    with pytest.raises(MeasureError, match="no column released"):
        startup.main()


def test_main_fails_on_garbled_run(run_folder):
    write_table(run_folder / "startup_dc.dat", ["v(vref)"], [[1.06]])
    (run_folder / "startup_ramp.dat").write_text((CASES / "short_row.dat").read_text())
    with pytest.raises(MeasureError, match="fields"):
        startup.main()
