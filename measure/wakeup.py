"""Wake-up time from PD release to a settled output at code 255."""

from .data import MeasureError, figure, run_dir, run_main
from .settling import mean_over, settle_time, value_at
from .wholecircuit import check_fullscale, first_release, load, ready_rise

TOP_CODE = 255
MIN_AFTER_RELEASE_S = 30e-6
FINAL_WINDOW_S = 1e-6
DRIFT_WINDOW_START_S = 10e-6
DRIFT_LIMIT_LSB = 0.1


def final_value(times, vout):
    """Mean of the last microsecond, in the full-scale range and within 0.1 LSB of one 9 us earlier."""
    end = times[-1]
    final = mean_over(times, vout, end - FINAL_WINDOW_S, end)
    check_fullscale(final)
    earlier = mean_over(times, vout, end - DRIFT_WINDOW_START_S, end - DRIFT_WINDOW_START_S + FINAL_WINDOW_S)
    drift_lsb = abs(final - earlier) / (final / TOP_CODE)
    if drift_lsb > DRIFT_LIMIT_LSB:
        raise MeasureError(f"VOUT still moves by {drift_lsb:.3f} LSB over the last "
                           f"{1e6 * (DRIFT_WINDOW_START_S - FINAL_WINDOW_S):.0f} us")
    return final


def wake_time(times, vout, final, release, ready):
    """Settling time to 0.5 LSB of the final value, which READY must not precede."""
    band = 0.5 * final / TOP_CODE
    settled = settle_time(times, vout, final, band, release)
    at_ready = value_at(times, vout, ready)
    if ready < release + settled:
        raise MeasureError(f"READY rose {1e6 * (ready - release):.3f} us after release with VOUT "
                           f"{1e3 * (at_ready - final):+.3f} mV from final; it settles at "
                           f"{1e6 * settled:.3f} us")
    return settled


def main():
    table = load(run_dir() / "wakeup.dat")
    times, vout = table["time"], table["vout"]
    release = first_release(table)
    if times[-1] - release < MIN_AFTER_RELEASE_S:
        raise MeasureError(f"run ends {1e6 * (times[-1] - release):.1f} us after release")
    final = final_value(times, vout)
    ready = ready_rise(table, release)
    settled = wake_time(times, vout, final, release, ready)
    print(f"wakeup: final {final:.5f} V, READY {1e6 * (ready - release):.3f} us after release", flush=True)
    figure("ready_us", 1e6 * (ready - release))
    figure("wake_us", 1e6 * settled)


if __name__ == "__main__":
    run_main(main)
