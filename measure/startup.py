"""Bandgap start-up time, overshoot and injector releases."""

from .data import MeasureError, figure, read_table, run_dir, run_main
from .settling import midpoint_crossing, settle_time

VREF_LOW = 1.0
VREF_HIGH = 1.15
TOLERANCE = 0.01
MIN_RUN_S = 30e-6
SUPPLY_FLOOR = 1.0
RELEASED = "released"
TRIGGERS = {"ramp": "v(vdda)", "release": "v(pdb_hv)"}


def start_time(times, vref, trigger, vref_dc):
    """Time from the trigger's midpoint crossing until VREF stays within 1% of DC."""
    if not VREF_LOW <= vref_dc <= VREF_HIGH:
        raise MeasureError(f"DC VREF {vref_dc:.4f} V lies outside {VREF_LOW} to {VREF_HIGH} V")
    start = midpoint_crossing(times, trigger)
    if times[-1] - start < MIN_RUN_S:
        raise MeasureError(f"run ends {1e6 * (times[-1] - start):.1f} us after its trigger")
    if abs(vref[-1] - vref_dc) > TOLERANCE * vref_dc:
        # A bandgap that never reaches its DC value reads as the whole run,
        # at least 30 us, which no passing limit allows.
        print(f"startup: VREF ends at {vref[-1]:.4f} V, not within 1% of DC {vref_dc:.4f} V; "
              f"the time is a lower bound", flush=True)
        return times[-1] - start
    return settle_time(times, vref, vref_dc, TOLERANCE * vref_dc, start)


def final_value(vref, vref_dc):
    """The run's last VREF once it lies within 1% of DC, else the DC value."""
    if abs(vref[-1] - vref_dc) <= TOLERANCE * vref_dc:
        return vref[-1]
    return vref_dc


def overshoot_pct(vref, final):
    """Peak of VREF above its final value, in percent of that value.

    A reference that never starts is held to its DC value and reads about
    -100 %, which no limit on the overshoot passes.
    """
    if final <= 0:
        raise MeasureError(f"final VREF {final:.4f} V is not positive")
    return 100 * (max(vref) - final) / final


def release_count(released, vdda):
    """Rising crossings of the released node through half the supply.

    Samples below SUPPLY_FLOOR are skipped, since no device of the start-up
    cell conducts there. The latch counts as armed until then, so one that
    powers up released counts as a release.
    """
    if len(released) != len(vdda):
        raise MeasureError("released node and supply differ in length")
    if max(vdda) < SUPPLY_FLOOR:
        raise MeasureError(f"supply never reaches {SUPPLY_FLOOR} V")
    count = 0
    was_released = False
    for node, supply in zip(released, vdda):
        if supply < SUPPLY_FLOOR:
            continue
        now_released = node > 0.5 * supply
        if now_released and not was_released:
            count += 1
        was_released = now_released
    return count


def worst_overshoot(overshoots):
    """The lowest negative reading (a run that never settled), else the largest overshoot."""
    overshoots = list(overshoots)
    unsettled = [value for value in overshoots if value < 0]
    return min(unsettled) if unsettled else max(overshoots)


def worst_count(counts):
    """The count farthest from exactly one release, the larger on a tie."""
    return max(counts, key=lambda count: (abs(count - 1), count))


def main():
    folder = run_dir()
    dc = read_table(folder / "startup_dc.dat")
    names = [key for key in dc if key != "scale"]
    if len(dc[names[-1]]) != 1:
        raise MeasureError("startup_dc.dat: expected one operating point")
    vref_dc = dc[names[-1]][0]
    print(f"startup: DC VREF {vref_dc:.5f} V", flush=True)

    tables, times = {}, {}
    for run, trigger in TRIGGERS.items():
        table = read_table(folder / f"startup_{run}.dat", ["v(vref)", trigger, "v(vdda)", RELEASED])
        tables[run] = table
        times[run] = start_time(table["scale"], table["v(vref)"], table[trigger], vref_dc)
        print(f"startup: {run} {1e6 * times[run]:.3f} us", flush=True)
        figure(f"{run}_us", 1e6 * times[run])
    figure("start_us", 1e6 * max(times.values()))

    overshoots, counts = {}, {}
    for run, table in tables.items():
        overshoots[run] = overshoot_pct(table["v(vref)"], final_value(table["v(vref)"], vref_dc))
        counts[run] = release_count(table[RELEASED], table["v(vdda)"])
        print(f"startup: {run} peak {max(table['v(vref)']):.4f} V ({overshoots[run]:.2f}% over), "
              f"{counts[run]} releases", flush=True)

    # Round to 0.001 %, far below what the simulator resolves, so a flat start prints 0.
    figure("overshoot_pct", round(worst_overshoot(overshoots.values()), 3))
    figure("releases", worst_count(counts.values()))


if __name__ == "__main__":
    run_main(main)
