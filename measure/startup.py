"""Bandgap start-up time, supply ramp and PD release."""

from .data import MeasureError, figure, read_table, run_dir, run_main
from .settling import midpoint_crossing, settle_time

VREF_LOW = 1.0
VREF_HIGH = 1.15
TOLERANCE = 0.01
MIN_RUN_S = 30e-6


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


def _run_columns(path):
    table = read_table(path)
    names = [key for key in table if key != "scale"]
    if len(names) != 3:
        raise MeasureError(f"{path.name}: expected time, VREF and a trigger")
    return table[names[0]], table[names[1]], table[names[2]]


def main():
    folder = run_dir()
    dc = read_table(folder / "startup_dc.dat")
    names = [key for key in dc if key != "scale"]
    if len(dc[names[-1]]) != 1:
        raise MeasureError("startup_dc.dat: expected one operating point")
    vref_dc = dc[names[-1]][0]
    print(f"startup: DC VREF {vref_dc:.5f} V", flush=True)
    times = {}
    for run in ("ramp", "release"):
        time_axis, vref, trigger = _run_columns(folder / f"startup_{run}.dat")
        times[run] = start_time(time_axis, vref, trigger, vref_dc)
        print(f"startup: {run} {1e6 * times[run]:.3f} us", flush=True)
    figure("start_us", 1e6 * max(times.values()))


if __name__ == "__main__":
    run_main(main)
