"""Supply currents in power-down, entered three ways, and while active."""

from .data import MeasureError, figure, run_dir, run_main
from .settling import crossing, mean_over, value_at
from .wholecircuit import (CODE_BITS, IDDA_OFF_A, SAMPLE_MARGIN_S, check_fullscale, codes, first_release, load,
                           logic_level, ready_rise, settled_codes, supply_settled)

IDLE_DELAY_S = 20e-6
IDLE_WINDOW_S = 1e-6
IDLE_GUARD_S = 0.1e-6
ACTIVE_WINDOW_S = 1e-6
ACTIVE_GUARD_S = 0.1e-6
ACTIVE_CODE = 128
INJECTING_VREF_V = 0.5


def power_down_entries(table):
    """Entry times: the end of the supply ramp, then every rise of PD."""
    times = table["time"]
    ramp_end = supply_settled(table)
    entries, start = [ramp_end], ramp_end
    half = logic_level(table) / 2
    while True:
        when = crossing(times, table["pd"], half, start=start, rising=True)
        if when is None:
            return entries
        entries.append(when)
        start = when


def idle_current(table, column, entry, leave):
    """Mean current over the window that starts IDLE_DELAY_S after entry."""
    begin = entry + IDLE_DELAY_S
    # End short of the PD fall, whose edge current in the sequencer's
    # reset inverters would otherwise outweigh their leakage.
    end = min(begin + IDLE_WINDOW_S, leave - IDLE_GUARD_S)
    if end - begin < 0.5 * IDLE_WINDOW_S:
        raise MeasureError(f"power-down from {1e6 * entry:.2f} us lasts under {1e6 * IDLE_DELAY_S:.0f} us")
    return mean_over(table["time"], table[column], begin, end)


def main():
    # EN comes from the bench here and stands in for READY.
    table = load(run_dir() / "supply.dat", ["iddd"] + [f"code{bit}" for bit in range(CODE_BITS)], flag="en")
    times = table["time"]
    entries = power_down_entries(table)
    if len(entries) != 3:
        raise MeasureError(f"expected three power-down entries, found {len(entries)}")
    half = logic_level(table) / 2
    leaves = []
    for entry in entries:
        leave = crossing(times, table["pd"], half, start=entry, rising=False)
        leaves.append(leave if leave is not None else times[-1])

    labels = ("after the supply ramp", "from active", "after a release, while the start-up injects")
    analog, digital = [], []
    for label, entry, leave in zip(labels, entries, leaves):
        analog.append(idle_current(table, "idda", entry, leave))
        digital.append(idle_current(table, "iddd", entry, leave))
        print(f"supply: power-down {label}: VDDA {1e6 * analog[-1]:.4f} uA, "
              f"VDDD {1e6 * digital[-1]:.4f} uA", flush=True)

    # A current above the release's own start limit after the ramp is a
    # power-down current that no limit passes, so print the worst and stop.
    if analog[0] > IDDA_OFF_A:
        print("supply: power-down after the supply ramp leaks, so the release and the active state "
              "are not judged", flush=True)
        figure("pd_ua", 1e6 * max(analog))
        return

    release = first_release(table)
    enable = ready_rise(table, release, flag="en")

    # The last entry must come before the start-up latch can release (0.73 V at the earliest).
    vref_third = value_at(times, table["vref"], entries[2] - SAMPLE_MARGIN_S)
    if vref_third > INJECTING_VREF_V:
        raise MeasureError(f"VREF is {vref_third:.3f} V when PD arrives after the second release, "
                           f"so the start-up cell may no longer inject")

    active_end = entries[1]
    if enable > active_end:
        raise MeasureError("EN did not rise before the second power-down")
    walk = settled_codes(table, enable)
    top = [vout for code, vout in walk if code == 255]
    if not top:
        raise MeasureError("no code 255 after EN")
    check_fullscale(top[0])
    # End the window short of the PD edge, whose own transient is not active current.
    window_end = active_end - ACTIVE_GUARD_S
    window_start = window_end - ACTIVE_WINDOW_S
    if window_start < enable:
        raise MeasureError("the active window starts before EN")
    sequence = codes(table)
    window_codes = {sequence[i] for i, t in enumerate(times) if window_start <= t <= window_end}
    if window_codes != {ACTIVE_CODE}:
        raise MeasureError(f"codes {sorted(window_codes)} during the active window, not {ACTIVE_CODE}")
    active = mean_over(times, table["idda"], window_start, window_end)

    print(f"supply: release {1e6 * release:.3f} us, EN {1e6 * enable:.3f} us, "
          f"code 255 {top[0]:.5f} V", flush=True)
    figure("active_ma", 1e3 * active)
    figure("pd_ua", 1e6 * max(analog))
    figure("digital_pd_ua", 1e6 * max(digital))


if __name__ == "__main__":
    run_main(main)
