"""Bandgap start-up time."""

import math

import pytest

from conftest import settling, write_table
from measure import startup
from measure.data import MeasureError

STEP = 0.05e-6


def run(vref_function, trigger_function, end=40e-6):
    times = [STEP * index for index in range(int(end / STEP) + 1)]
    return times, [vref_function(t) for t in times], [trigger_function(t) for t in times]


def pd_release(t):
    return 3.3 if t < 2e-6 else 0.0


def supply_ramp(t):
    return min(3.3, 3.3 * t / 2e-6)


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


def write_run(folder, name, times, vref, trigger, trigger_name):
    write_table(folder / name, ["time", "v(vref)", trigger_name], zip(times, vref, trigger))


def test_main_prints_worse_of_two(run_folder, capsys):
    write_table(run_folder / "startup_dc.dat", ["v(vref)"], [[1.06]])
    times, vref, vdda = run(settling(1.06, 1e-6, 3e-6), supply_ramp)
    write_run(run_folder, "startup_ramp.dat", times, vref, vdda, "v(vdda)")
    times, vref, pd = run(settling(1.06, 2e-6, 1e-6), pd_release)
    write_run(run_folder, "startup_release.dat", times, vref, pd, "v(pd_hv)")
    startup.main()
    out = capsys.readouterr().out
    value = float(out.split("start_us = ")[1].split()[0])
    assert value == pytest.approx(3 * math.log(100), rel=0.02)

    times, vref, pd = run(settling(1.06, 2e-6, 4e-6), pd_release)
    write_run(run_folder, "startup_release.dat", times, vref, pd, "v(pd_hv)")
    startup.main()
    value = float(capsys.readouterr().out.split("start_us = ")[1].split()[0])
    assert value == pytest.approx(4 * math.log(100), rel=0.02)


def test_main_fails_without_dc_point(run_folder):
    with pytest.raises(MeasureError, match="startup_dc.dat: missing"):
        startup.main()
