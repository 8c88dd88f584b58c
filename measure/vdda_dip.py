"""VDDA dip while active: READY, the second wake-up and the start-up latch."""

from .data import MeasureError, figure, run_dir, run_main
from .settling import crossing, mean_over, settle_time, value_at
from .startup import SUPPLY_FLOOR
from .wakeup import DRIFT_SPAN_S, FINAL_WINDOW_S, TOP_CODE, final_value
from .wholecircuit import (RELEASE_MARGIN_S, SAMPLE_MARGIN_S, check_fullscale, first_release, load, logic_level, ready_rise,
                           releases)

VDDA_MIN_V = 3.0
VDDA_MOVE_V = 0.01
PD_LAG_LIMIT_S = 50e-9
READY_FALL_LIMIT_S = 50e-9
BEFORE_WINDOW_S = 0.5e-6


def dip_edges(table, after):
    """VDDA's first fall below its range after `after`, its return, and its lowest value."""
    times, vdda = table["time"], table["vdda"]
    leave = crossing(times, vdda, VDDA_MIN_V, start=after, rising=False)
    if leave is None:
        raise MeasureError(f"VDDA never falls below {VDDA_MIN_V} V after READY")
    back = crossing(times, vdda, VDDA_MIN_V, start=leave, rising=True)
    if back is None:
        raise MeasureError(f"VDDA does not return to {VDDA_MIN_V} V after the dip")
    lowest = min(value for t, value in zip(times, vdda) if leave <= t <= back)
    return leave, back, lowest


def dip_start(table, after):
    """First time after `after` that VDDA has moved 10 mV below its level there."""
    times, vdda = table["time"], table["vdda"]
    level = value_at(times, vdda, after)
    start = crossing(times, vdda, level - VDDA_MOVE_V, start=after, rising=False)
    if start is None:
        raise MeasureError("VDDA never leaves its level")
    return start


def pd_assertion(table, after):
    times, pd = table["time"], table["pd"]
    when = crossing(times, pd, logic_level(table) / 2, start=after, rising=True)
    if when is None:
        raise MeasureError("PD is never asserted after the first release")
    return when


def check_rule(leave, back, pd_on, release):
    """The bench's own PD must follow the power-up rule, or no figure means anything."""
    if pd_on - leave > PD_LAG_LIMIT_S:
        raise MeasureError(f"the bench asserts PD {1e9 * (pd_on - leave):.1f} ns after VDDA leaves "
                           f"its range, later than {1e9 * PD_LAG_LIMIT_S:.0f} ns")
    if release <= back:
        raise MeasureError(f"the bench releases PD {1e6 * (back - release):.3f} us before VDDA is "
                           f"back in its range")


def ready_edges(table, active):
    """READY's first fall after `active`, where it must be high, and its next rise (None if none)."""
    times, ready = table["time"], table["ready"]
    half = logic_level(table) / 2
    if value_at(times, ready, active) < half:
        raise MeasureError("READY is not high when VDDA starts to fall")
    fall = crossing(times, ready, half, start=active, rising=False)
    if fall is None:
        return None, None
    rise = crossing(times, ready, half, start=fall, rising=True)
    return fall, rise


def ready_held_low(table, pd_on, fall, rise, release):
    """1 if READY fell within the limit of PD and stayed low until a rise after the release that lasts."""
    if fall is None or rise is None:
        return 0
    if not 0 <= fall - pd_on <= READY_FALL_LIMIT_S:
        return 0
    if rise <= release:
        return 0
    again = crossing(table["time"], table["ready"], logic_level(table) / 2, start=rise, rising=False)
    return int(again is None)


def latch_state(table, when):
    """True if the start-up latch is released at `when`."""
    times = table["time"]
    return value_at(times, table["released"], when) > 0.5 * value_at(times, table["vdda"], when)


def latch_releases(table, start):
    """Rising crossings of the latch node through VDDA/2 after `start`, from its state there."""
    count, was = 0, None
    for t, node, supply in zip(table["time"], table["released"], table["vdda"]):
        if t < start or supply < SUPPLY_FLOOR:
            continue
        now = node > 0.5 * supply
        if was is not None and now and not was:
            count += 1
        was = now
    if was is None:
        raise MeasureError("no latch samples after the second release")
    return count


def window_mean(table, column, end):
    return mean_over(table["time"], table[column], end - BEFORE_WINDOW_S, end)


def excursion(table, column, begin, end, reference):
    """Signed largest departure from `reference` over the samples in [begin, end)."""
    departures = [value - reference for t, value in zip(table["time"], table[column]) if begin <= t < end]
    if not departures:
        raise MeasureError(f"no samples of {column} between {1e6 * begin:.3f} and {1e6 * end:.3f} us")
    return max(departures, key=abs)


def main():
    table = load(run_dir() / "vdda_dip.dat", ["released"])
    times, vout = table["time"], table["vout"]

    # find the first wake-up and the dip
    release = first_release(table)
    first_ready = ready_rise(table, release)
    leave, back, lowest = dip_edges(table, first_ready)
    pd_on = pd_assertion(table, first_ready)
    found = [when for when in releases(table) if when > pd_on]
    if len(found) != 1:
        raise MeasureError(f"expected one PD release after the dip, found {len(found)}")
    second = found[0]
    check_rule(leave, back, pd_on, second)
    print(f"vdda_dip: first release {1e6 * release:.3f} us, READY {1e6 * first_ready:.3f} us, "
          f"VDDA leaves {1e6 * leave:.3f} us, PD {1e6 * pd_on:.3f} us, VDDA back {1e6 * back:.3f} us, "
          f"second release {1e6 * second:.3f} us", flush=True)
    figure("dip_vdda_min_v", lowest)
    figure("dip_pd_lag_ns", 1e9 * (pd_on - leave))
    figure("dip_rewake_us", 1e6 * (second - back))

    # read the output and the reference before the dip
    before = min(dip_start(table, first_ready), pd_on) - SAMPLE_MARGIN_S
    if before - BEFORE_WINDOW_S < first_ready:
        raise MeasureError(f"VDDA moves {1e6 * (before - first_ready):.2f} us after READY, under "
                           f"{1e6 * BEFORE_WINDOW_S:.1f} us")
    vout_before = window_mean(table, "vout", before)
    vref_before = window_mean(table, "vref", before)
    check_fullscale(vout_before)
    index = next(i for i, t in enumerate(times) if t >= before)
    first_wake = settle_time(times[:index], vout[:index], vout_before, 0.5 * vout_before / TOP_CODE, release)
    figure("ready_us", 1e6 * (first_ready - release))
    figure("wake_us", 1e6 * first_wake)

    # measure the output while VDDA falls inside its range, with READY still high
    figure("dip_droop_lsb", excursion(table, "vout", before, pd_on, vout_before) / (vout_before / TOP_CODE))
    figure("dip_droop_vref_mv", 1e3 * excursion(table, "vref", before, pd_on, vref_before))

    # follow READY through the dip
    fall, rise = ready_edges(table, before)
    held = ready_held_low(table, pd_on, fall, rise, second)
    if fall is not None:
        figure("dip_ready_fall_ns", 1e9 * (fall - pd_on))
    figure("dip_ready_low", held)
    if fall is None:
        raise MeasureError("READY never falls after the PD that the dip brings")
    if rise is None:
        raise MeasureError("READY never rises again after the dip")

    # check the start-up latch at and after the second release
    check = second - RELEASE_MARGIN_S
    armed = not latch_state(table, check)
    figure("dip_pd_vref_mv", 1e3 * value_at(times, table["vref"], check))
    figure("dip_pd_idda_ua", 1e6 * value_at(times, table["idda"], check))
    figure("dip_rearmed", int(armed))
    figure("dip_releases", latch_releases(table, check))

    # time the second wake-up against the final value at the end of the run
    if times[-1] - DRIFT_SPAN_S - FINAL_WINDOW_S < rise:
        raise MeasureError(f"run ends {1e6 * (times[-1] - rise):.2f} us after the second READY")
    final = final_value(times, vout)
    band = 0.5 * final / TOP_CODE
    settled = settle_time(times, vout, final, band, second)
    vref_after = mean_over(times, table["vref"], times[-1] - FINAL_WINDOW_S, times[-1])
    print(f"vdda_dip: VOUT {vout_before:.5f} V before the dip, {final:.5f} V at the end", flush=True)
    figure("dip_ready_us", 1e6 * (rise - second))
    figure("dip_wake_us", 1e6 * settled)
    figure("dip_ready_margin_us", 1e6 * (rise - second - settled))
    figure("dip_vout_v", final)
    figure("dip_vout_shift_lsb", (final - vout_before) / (final / TOP_CODE))
    figure("dip_vref_v", vref_after)
    figure("dip_vref_shift_mv", 1e3 * (vref_after - vref_before))


if __name__ == "__main__":
    run_main(main)
