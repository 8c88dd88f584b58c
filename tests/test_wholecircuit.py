"""Whole-circuit figures: function, wake-up and supply."""

import math

import pytest

from measure import function, supply, wakeup
from measure.data import MeasureError
from measure.wholecircuit import first_release, load
from wholecircuit_record import LSB, Record, write_table

RELEASE = 6e-6
READY = RELEASE + 16.7e-6


def wake_record(tau=1e-6, ready=READY, end=RELEASE + 32e-6):
    record = Record(end)
    record.pd_high = [(0, RELEASE)]
    record.ready_at = [(ready, end + 1)]
    record.code_steps = [(0, 255)]
    record.tau = tau
    return record


def write_wakeup(folder, record):
    record.write(folder / "wakeup.dat")


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


# start conditions (DR6)

@pytest.mark.parametrize("field, value, message", [
    ("vref_off", 0.05, "VREF"),
    ("idle_current", 5e-6, "I\\(VDDA\\)"),
])
def test_release_needs_power_down_state(tmp_path, field, value, message):
    record = wake_record()
    setattr(record, field, value)
    record.write(tmp_path / "w.dat")
    with pytest.raises(MeasureError, match=message):
        first_release(load(tmp_path / "w.dat"))


def test_release_needs_pd_high_at_power_up(tmp_path):
    record = wake_record()
    record.pd_high = [(3e-6, RELEASE)]
    record.write(tmp_path / "w.dat")
    with pytest.raises(MeasureError, match="not high at power-up"):
        first_release(load(tmp_path / "w.dat"))


def test_release_time_is_found(tmp_path):
    wake_record().write(tmp_path / "w.dat")
    assert first_release(load(tmp_path / "w.dat")) == pytest.approx(RELEASE, abs=20e-9)


# wake-up

@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_wake_time_is_known(run_folder, capsys, tau):
    write_wakeup(run_folder, wake_record(tau=tau))
    wakeup.main()
    expected = tau * math.log(255 / 0.5) * 1e6
    assert figure(capsys.readouterr().out, "wake_us") == pytest.approx(expected, rel=0.01)


def test_ready_before_settled_output_fails(run_folder):
    write_wakeup(run_folder, wake_record(tau=4e-6, end=RELEASE + 50e-6))
    with pytest.raises(MeasureError, match="READY rose"):
        wakeup.main()


def test_slow_tail_is_not_taken_as_final(run_folder):
    # An 8 mV tail with a 10 us time constant, as seen at 16.6 us after the
    # release, is still 2 mV off at the end of the run and must not be final.
    record = wake_record()
    base = record.row

    def row(t):
        values = base(t)
        if t > RELEASE:
            values[7] -= 0.008 * math.exp(-(t - RELEASE - 16.6e-6) / 10e-6)
        return values
    record.row = row
    write_wakeup(run_folder, record)
    with pytest.raises(MeasureError, match="still moves"):
        wakeup.main()


def test_final_is_the_mean_of_the_last_half_microsecond():
    times = [index * 1e-7 for index in range(401)]
    vout = [1.0 + (0.00002 if t > 39.75e-6 else 0.0) for t in times]
    assert wakeup.final_value(times, vout) == pytest.approx(1.00001, abs=1e-6)


@pytest.mark.parametrize("drift_lsb, settled", [(0.015, True), (0.03, False), (-0.03, False)])
def test_drift_over_two_microseconds_is_judged(drift_lsb, settled):
    times = [index * 1e-7 for index in range(401)]
    slope = drift_lsb * LSB / 2e-6
    vout = [1.0 + slope * t for t in times]
    if settled:
        assert wakeup.final_value(times, vout) == pytest.approx(1.0 + slope * 39.75e-6, abs=1e-7)
    else:
        with pytest.raises(MeasureError, match="still moves"):
            wakeup.final_value(times, vout)


def test_short_run_fails(run_folder):
    write_wakeup(run_folder, wake_record(end=READY + 2e-6))
    with pytest.raises(MeasureError, match="after READY"):
        wakeup.main()


def test_dead_output_fails(run_folder):
    record = wake_record()
    record.code_steps = [(0, 0)]
    write_wakeup(run_folder, record)
    with pytest.raises(MeasureError, match="code 255"):
        wakeup.main()


# function

def walk_record(errors=None):
    errors = errors or {}
    end = READY + 8e-6
    record = Record(end)
    record.pd_high = [(0, RELEASE)]
    record.ready_at = [(READY, end + 1)]
    walk = [0, 255, 1, 64, 128, 200]
    record.code_steps = [(0, 255)] + [(READY + 0.5e-6 + index * 1e-6, code) for index, code in enumerate(walk)]
    base = record.row

    def row(t):
        values = base(t)
        values[7] += errors.get(record.code(t), 0.0) * LSB
        return values
    record.row = row
    return record


@pytest.mark.parametrize("errors, expected", [
    ({64: 0.5}, 0.5),
    ({64: -0.7, 200: 0.3}, 0.7),
    ({64: 0.3, 200: -0.7}, 0.7),
])
def test_walk_error_is_known(run_folder, capsys, errors, expected):
    walk_record(errors).write(run_folder / "function.dat")
    function.main()
    assert figure(capsys.readouterr().out, "err_lsb") == pytest.approx(expected, abs=0.01)


def test_walk_without_top_code_fails():
    with pytest.raises(MeasureError, match="lacks code 0 or code 255"):
        function.walk_error_lsb([(0, 0.0), (128, 0.5)])


def test_walk_missing_file_fails(run_folder):
    with pytest.raises(MeasureError, match="missing"):
        function.main()


# supply

def supply_record(second_idle=8e-9, third_idle=9e-9, third_delay=0.3e-6, second_length=22e-6):
    first = 24e-6
    ready = first + 16.7e-6
    active_end = ready + 3e-6
    second_release = active_end + second_length
    third_entry = second_release + third_delay
    end = third_entry + 22e-6
    record = Record(end, step=10e-9)
    record.flag = "en"
    record.pd_high = [(0, first), (active_end, second_release), (third_entry, end + 1)]
    record.ready_at = [(ready, active_end)]
    record.code_steps = [(0, 255), (ready + 1e-6, 128)]
    idle = {1: second_idle, 2: third_idle}
    base = record.row

    def row(t):
        values = base(t)
        if record.pd(t):
            entry = 0 if t < first else (1 if t < second_release else 2)
            values[6] = record.idle_current if entry == 0 else idle[entry]
        return values
    record.row = row
    return record


@pytest.mark.parametrize("second, third, worst", [
    (30e-9, 20e-9, 0.030),
    (20e-9, 30e-9, 0.030),
    (5e-9, 6e-9, 0.010),
])
def test_power_down_worst_of_three(run_folder, capsys, second, third, worst):
    supply_record(second, third).write(run_folder / "supply.dat")
    supply.main()
    out = capsys.readouterr().out
    assert figure(out, "pd_ua") == pytest.approx(worst, rel=1e-3)
    assert figure(out, "active_ma") == pytest.approx(0.35, rel=1e-3)
    assert figure(out, "digital_pd_ua") == pytest.approx(0.002, rel=1e-3)


@pytest.mark.parametrize("ramp, third, worst", [(1.5e-6, 2.0e-6, 2.0), (2.0e-6, 1.5e-6, 2.0)])
def test_power_down_leak_after_ramp_is_reported(run_folder, capsys, ramp, third, worst):
    record = supply_record(third_idle=third)
    record.idle_current = ramp
    record.write(run_folder / "supply.dat")
    supply.main()
    out = capsys.readouterr().out
    assert figure(out, "pd_ua") == pytest.approx(worst, rel=1e-3)
    assert "active_ma" not in out


def edge_at_second_release(record, width=60e-9, current=100e-6):
    """A VDDD current spike of `width` centred on the PD fall after the second entry."""
    release = record.pd_high[1][1]
    base = record.row

    def row(t):
        values = base(t)
        if abs(t - release) < width / 2:
            values[-1] = current
        return values
    record.row = row
    return record


def test_pd_edge_current_is_not_leakage(run_folder, capsys):
    # The second power-down lasts 21 us, so its idle window reaches the PD fall.
    edge_at_second_release(supply_record(second_length=21e-6)).write(run_folder / "supply.dat")
    supply.main()
    assert figure(capsys.readouterr().out, "digital_pd_ua") == pytest.approx(0.002, rel=1e-3)


def test_power_down_too_short_for_the_guard_fails(run_folder):
    supply_record(second_length=20.55e-6).write(run_folder / "supply.dat")
    with pytest.raises(MeasureError, match="lasts under 20 us"):
        supply.main()


def test_late_entry_after_release_fails(run_folder):
    # VREF of the record reaches 0.67 V 1 us after the release, past the 0.5 V check.
    supply_record(third_delay=1e-6).write(run_folder / "supply.dat")
    with pytest.raises(MeasureError, match="may no longer inject"):
        supply.main()


def test_power_down_below_start_limit_runs_in_full(run_folder, capsys):
    record = supply_record()
    record.idle_current = 0.8e-6
    record.write(run_folder / "supply.dat")
    supply.main()
    out = capsys.readouterr().out
    assert figure(out, "pd_ua") == pytest.approx(0.8, rel=1e-3)
    assert figure(out, "active_ma") == pytest.approx(0.35, rel=1e-3)


def test_supply_needs_three_entries(run_folder):
    record = supply_record()
    record.pd_high = record.pd_high[:2]
    record.write(run_folder / "supply.dat")
    with pytest.raises(MeasureError, match="three power-down entries"):
        supply.main()


@pytest.mark.parametrize("current", [0.35e-3, 0.7e-3])
def test_active_current_is_known(run_folder, capsys, current):
    record = supply_record()
    record.active_current = current
    record.write(run_folder / "supply.dat")
    supply.main()
    assert figure(capsys.readouterr().out, "active_ma") == pytest.approx(1e3 * current, rel=1e-3)


def test_supply_without_enable_column_fails(run_folder):
    record = supply_record()
    record.flag = "ready"
    record.write(run_folder / "supply.dat")
    with pytest.raises(MeasureError, match="no column en"):
        supply.main()


def test_supply_without_enable_fails(run_folder):
    record = supply_record()
    record.ready_at = []
    record.write(run_folder / "supply.dat")
    with pytest.raises(MeasureError, match="EN never rose"):
        supply.main()


def test_active_window_at_wrong_code_fails(run_folder):
    record = supply_record()
    record.code_steps = [record.code_steps[0], (record.code_steps[1][0], 64)]
    record.write(run_folder / "supply.dat")
    with pytest.raises(MeasureError, match="during the active window"):
        supply.main()



def spike_before_release(width):
    record = wake_record()
    base = record.row

    def row(t):
        values = base(t)
        if RELEASE - width <= t < RELEASE:
            values[6] = 30e-6
        return values
    record.row = row
    return record


def test_edge_current_at_release_is_not_judged(tmp_path):
    spike_before_release(40e-9).write(tmp_path / "w.dat")
    assert first_release(load(tmp_path / "w.dat")) == pytest.approx(RELEASE, abs=20e-9)


def test_current_well_before_release_is_judged(tmp_path):
    spike_before_release(300e-9).write(tmp_path / "w.dat")
    with pytest.raises(MeasureError, match="I\\(VDDA\\)"):
        first_release(load(tmp_path / "w.dat"))
