"""VDDA dip figures on synthetic records with known answers."""

import math
import shutil

import pytest

from conftest import CASES, write_table
from measure import vdda_dip
from measure.data import MeasureError

VDDD = 1.2
VDDA = 3.3
VDDA_MIN = 3.0
FINAL = 1.0
VREF = 1.045
RAMP = 2e-6
RELEASE = 6e-6
WAKE = 16.7e-6
STEP = 10e-9
EDGE = 20e-9
HEADER = ["time", "pd", "ready", "vdda", "pd_hv", "vref", "idda", "vout", "released"]


def edge(t, when):
    """0 before `when`, 1 after, linear through 0.5 at `when` so that a crossing is exact."""
    return min(1.0, max(0.0, (t - when) / EDGE + 0.5))


class Dip:
    """One run: ramp, first wake-up, the dip with its PD, second wake-up."""

    def __init__(self, **changes):
        self.top = VDDA
        self.bottom = 2.0
        self.dip = RELEASE + WAKE + 0.8e-6
        self.fall = 1e-6
        self.hold = 3e-6
        self.rewake = 2e-6
        self.pd_lag = 0.0
        self.ready_fall = 3e-9
        self.ready_fall_at = None
        self.ready_delay = WAKE
        self.ready_drop = None
        self.tau = 1e-6
        self.rearm = True
        self.bounce = False
        self.vref_shift = 0.0
        self.vout_shift = 0.0
        self.droop = []
        self.tail = 20e-6
        self.columns = HEADER
        for name, value in changes.items():
            setattr(self, name, value)
        self.leave = self.dip + self.fall * max(self.top - VDDA_MIN, 0) / (self.top - self.bottom)
        self.back = self.dip + 2 * self.fall + self.hold - self.fall * (self.top - VDDA_MIN) / (self.top - self.bottom)
        self.pd_on = self.leave + self.pd_lag
        self.second = self.dip + 2 * self.fall + self.hold + self.rewake
        self.end = self.second + self.tail

    def vdda(self, t):
        if t < RAMP:
            return self.top * t / RAMP
        low_start, low_end = self.dip + self.fall, self.dip + self.fall + self.hold
        if t < self.dip or t >= low_end + self.fall:
            return self.top
        if t < low_start:
            return self.top - (self.top - self.bottom) * (t - self.dip) / self.fall
        if t < low_end:
            return self.bottom
        return self.bottom + (self.top - self.bottom) * (t - low_end) / self.fall

    def since(self, t):
        """The release that the macro is awake from at `t`, or None in power-down."""
        if RELEASE <= t < self.pd_on:
            return RELEASE
        if t >= self.second:
            return self.second
        return None

    def row(self, t):
        vdda = self.vdda(t)
        pd = 1 - edge(t, RELEASE) + edge(t, self.pd_on) - edge(t, self.second)
        fall = self.ready_fall_at if self.ready_fall_at is not None else self.pd_on + self.ready_fall
        ready = edge(t, RELEASE + WAKE) - edge(t, fall) + edge(t, self.second + self.ready_delay)
        if self.ready_drop is not None:
            ready -= edge(t, self.second + self.ready_delay + self.ready_drop)
        since = self.since(t)
        after = since == self.second
        if since is None:
            vref, idda, vout = 0.0, 10e-9, 0.0
            released = 0.0 if self.rearm or t < RELEASE else vdda
        else:
            vref = (VREF + (self.vref_shift if after else 0.0)) * (1 - math.exp(-(t - since) / 0.3e-6))
            idda = 0.35e-3
            vout = (FINAL + (self.vout_shift if after else 0.0)) * (1 - math.exp(-(t - since) / self.tau))
            for offset, departure in self.droop:
                if since == RELEASE and t >= self.dip + offset:
                    vout = FINAL + departure
            latched = edge(t, since + 1e-6)
            if not self.rearm and after:
                latched = 1.0
            if self.bounce and after:
                latched -= edge(t, since + 1.5e-6) - edge(t, since + 2e-6)
            released = vdda * latched
        values = {"time": t, "pd": VDDD * pd, "ready": VDDD * ready, "vdda": vdda, "pd_hv": vdda * pd,
                  "vref": vref, "idda": idda, "vout": vout, "released": released}
        return [values[name] for name in self.columns]

    def write(self, folder):
        steps = int(round(self.end / STEP))
        write_table(folder / "vdda_dip.dat", self.columns, [self.row(STEP * index) for index in range(steps + 1)])


def figures(out):
    found = {}
    for line in out.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            found[name] = float(value)
    return found


def run(folder, capsys, **changes):
    record = Dip(**changes)
    record.write(folder)
    vdda_dip.main()
    return record, figures(capsys.readouterr().out)


# known answers

@pytest.mark.parametrize("tau", [0.5e-6, 1e-6])
def test_wake_times_are_known(run_folder, capsys, tau):
    _, found = run(run_folder, capsys, tau=tau)
    expected = 1e6 * tau * math.log(255 / 0.5)
    assert found["wake_us"] == pytest.approx(expected, rel=0.01)
    assert found["dip_wake_us"] == pytest.approx(expected, rel=0.01)
    assert found["dip_ready_us"] == pytest.approx(1e6 * WAKE, abs=0.001)
    assert found["dip_ready_margin_us"] == pytest.approx(1e6 * WAKE - expected, rel=0.01)


def test_dip_and_pd_timing_are_known(run_folder, capsys):
    record, found = run(run_folder, capsys, pd_lag=20e-9)
    assert found["dip_vdda_min_v"] == pytest.approx(2.0, abs=1e-9)
    assert found["dip_pd_lag_ns"] == pytest.approx(20, abs=0.1)
    assert found["dip_rewake_us"] == pytest.approx(1e6 * (record.second - record.back), abs=0.001)
    assert found["dip_ready_fall_ns"] == pytest.approx(3, abs=0.1)
    assert found["dip_ready_low"] == 1
    assert found["dip_rearmed"] == 1
    assert found["dip_releases"] == 1


def test_supply_at_the_bottom_of_its_range(run_folder, capsys):
    # VDDA sits at 3.0 V, so it leaves its range where the dip starts.
    _, found = run(run_folder, capsys, top=VDDA_MIN)
    assert found["dip_pd_lag_ns"] == pytest.approx(0, abs=0.1)
    assert found["dip_ready_low"] == 1


@pytest.mark.parametrize("vref_shift, vout_shift", [(3e-3, 1 / 255), (-3e-3, -2 / 255)])
def test_shifts_after_the_dip_keep_their_sign(run_folder, capsys, vref_shift, vout_shift):
    _, found = run(run_folder, capsys, vref_shift=vref_shift, vout_shift=vout_shift)
    assert found["dip_vref_shift_mv"] == pytest.approx(1e3 * vref_shift, abs=0.01)
    final = FINAL + vout_shift
    assert found["dip_vout_shift_lsb"] == pytest.approx(vout_shift * 255 / final, abs=0.01)
    assert found["dip_vout_v"] == pytest.approx(final, abs=1e-5)


@pytest.mark.parametrize("droop, expected", [
    ([(0.05e-6, 0.004), (0.1e-6, -0.008)], -0.008),
    ([(0.05e-6, -0.004), (0.1e-6, 0.008)], 0.008),
])
def test_droop_in_range_keeps_the_larger_and_its_sign(run_folder, capsys, droop, expected):
    _, found = run(run_folder, capsys, droop=droop)
    assert found["dip_droop_lsb"] == pytest.approx(expected * 255 / FINAL, abs=0.01)


# READY faults

@pytest.mark.parametrize("changes, fall_ns", [
    ({"ready_fall": -100e-9}, -100),
    ({"ready_fall": -20e-9}, -20),
    ({"ready_fall": 250e-9}, 250),
    ({"ready_delay": -1e-6}, 3),
    ({"ready_drop": 1e-6}, 3),
])
def test_ready_faults_read_zero(run_folder, capsys, changes, fall_ns):
    _, found = run(run_folder, capsys, **changes)
    assert found["dip_ready_low"] == 0
    assert found["dip_ready_fall_ns"] == pytest.approx(fall_ns, abs=0.1)


def test_ready_low_before_the_dip_fails(run_folder, capsys):
    with pytest.raises(MeasureError, match="READY is not high when VDDA starts to fall"):
        run(run_folder, capsys, ready_fall_at=RELEASE + WAKE + 0.6e-6)


def test_ready_before_settled_output_has_negative_margin(run_folder, capsys):
    _, found = run(run_folder, capsys, ready_delay=5e-6)
    expected = 5 - 1e6 * 1e-6 * math.log(255 / 0.5)
    assert found["dip_ready_margin_us"] == pytest.approx(expected, abs=0.02)
    assert found["dip_ready_margin_us"] < 0


# start-up latch faults

def test_latch_not_rearmed(run_folder, capsys):
    _, found = run(run_folder, capsys, rearm=False)
    assert found["dip_rearmed"] == 0
    assert found["dip_releases"] == 0


def test_latch_bounce_counts_twice(run_folder, capsys):
    _, found = run(run_folder, capsys, bounce=True)
    assert found["dip_rearmed"] == 1
    assert found["dip_releases"] == 2


# bench that breaks the power-up rule

def test_late_pd_fails(run_folder, capsys):
    with pytest.raises(MeasureError, match="asserts PD 100.0 ns after"):
        run(run_folder, capsys, pd_lag=100e-9)


def test_early_release_fails(run_folder, capsys):
    with pytest.raises(MeasureError, match="before VDDA is back"):
        run(run_folder, capsys, rewake=-0.5e-6)


def test_no_dip_fails(run_folder, capsys):
    with pytest.raises(MeasureError, match="never falls below"):
        run(run_folder, capsys, bottom=3.05, top=3.3)


# missing and garbled input

def test_short_run_fails(run_folder, capsys):
    with pytest.raises(MeasureError, match="after the second READY"):
        run(run_folder, capsys, tail=WAKE + 1e-6)


def test_missing_record_fails(run_folder):
    with pytest.raises(MeasureError, match="vdda_dip.dat: missing"):
        vdda_dip.main()


def test_missing_latch_column_fails(run_folder, capsys):
    with pytest.raises(MeasureError, match="no column released"):
        run(run_folder, capsys, columns=HEADER[:-1])


def test_garbled_record_fails(run_folder):
    shutil.copy(CASES / "garbled.dat", run_folder / "vdda_dip.dat")
    with pytest.raises(MeasureError, match="not a number"):
        vdda_dip.main()
