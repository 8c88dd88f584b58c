"""Wake-up time from PD release to a settled output at code 255."""

from .data import MeasureError, figure, run_dir, run_main
from .settling import mean_over, settle_time, value_at
from .wholecircuit import check_fullscale, first_release, load, ready_rise

TOP_CODE = 255
FINAL_WINDOW_S = 0.5e-6
DRIFT_SPAN_S = 2e-6
DRIFT_LIMIT_LSB = 0.02


def final_value(times, vout):
    """Mean of the last 0.5 us, in the full-scale range and within 0.02 LSB of the 0.5 us that ended 2 us earlier."""
    end = times[-1]
    final = mean_over(times, vout, end - FINAL_WINDOW_S, end)
    check_fullscale(final)
    earlier_end = end - DRIFT_SPAN_S
    earlier = mean_over(times, vout, earlier_end - FINAL_WINDOW_S, earlier_end)
    drift_lsb = abs(final - earlier) / (final / TOP_CODE)
    if drift_lsb > DRIFT_LIMIT_LSB:
        raise MeasureError(f"VOUT still moves by {drift_lsb:.3f} LSB over the last "
                           f"{1e6 * DRIFT_SPAN_S:.0f} us")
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
    ready = ready_rise(table, release)
    # Both averaging windows must lie after READY, where the output is final.
    if times[-1] - DRIFT_SPAN_S - FINAL_WINDOW_S < ready:
        raise MeasureError(f"run ends {1e6 * (times[-1] - ready):.2f} us after READY")
    final = final_value(times, vout)
    settled = wake_time(times, vout, final, release, ready)
    print(f"wakeup: final {final:.5f} V, READY {1e6 * (ready - release):.3f} us after release", flush=True)
    figure("ready_us", 1e6 * (ready - release))
    figure("wake_us", 1e6 * settled)


if __name__ == "__main__":
    run_main(main)
