"""Wake-up time from PD release to a settled output at code 255."""

from .data import MeasureError, figure, read_table, run_dir, run_main
from .settling import settle_time, value_at
from .wholecircuit import check_fullscale, first_release, load, ready_rise

TOP_CODE = 255
MIN_AFTER_RELEASE_S = 30e-6


def wake_time(times, vout, final, release, ready):
    """Settling time to 0.5 LSB of the DC final value, which READY must not precede."""
    band = 0.5 * final / TOP_CODE
    if times[-1] - release < MIN_AFTER_RELEASE_S:
        raise MeasureError(f"run ends {1e6 * (times[-1] - release):.1f} us after release")
    settled = settle_time(times, vout, final, band, release)
    at_ready = value_at(times, vout, ready)
    if ready < release + settled:
        raise MeasureError(f"READY rose {1e6 * (ready - release):.3f} us after release with VOUT "
                           f"{1e3 * (at_ready - final):+.3f} mV from final; it settles at "
                           f"{1e6 * settled:.3f} us")
    return settled


def main():
    folder = run_dir()
    table = load(folder / "wakeup.dat")
    dc = read_table(folder / "wakeup_dc.dat")
    names = [key for key in dc if key != "scale"]
    if len(dc[names[-1]]) != 1:
        raise MeasureError("wakeup_dc.dat: expected one operating point")
    final = dc[names[-1]][0]
    check_fullscale(final)
    release = first_release(table)
    ready = ready_rise(table, release)
    settled = wake_time(table["time"], table["vout"], final, release, ready)
    print(f"wakeup: DC final {final:.5f} V, READY {1e6 * (ready - release):.3f} us after release", flush=True)
    figure("ready_us", 1e6 * (ready - release))
    figure("wake_us", 1e6 * settled)


if __name__ == "__main__":
    run_main(main)
