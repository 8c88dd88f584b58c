"""Full scale at code 255 after a PD release, with start-up and saturation checks."""

from .data import MeasureError, figure, read_table, run_dir, run_main
from .settling import crossing, mean_over, value_at
from .startup import release_count

RELEASED = "v(xdut.xbg.xstart_released)"
SUPPLY_SETTLED = 0.99
VREF_LOW = 1.0
VREF_HIGH = 1.15
VREF_TOLERANCE = 0.01
WINDOW_S = 1e-6
VOUT_DRIFT_V = 0.4e-3
MIN_AFTER_RELEASE_S = 8e-6
DEVICES = {
    "master_source": "@n.xdut.xbranch.xu1.xm1.nsg13_hv_pmos",
    "master_cascode": "@n.xdut.xbranch.xs.xm2.nsg13_hv_pmos",
    "unit_source": "@n.xdut.xarray.xb7u0.xm1.nsg13_hv_pmos",
    "unit_cascode": "@n.xdut.xarray.xb7s.xm2.nsg13_hv_pmos",
}
COLUMNS = ["v(vdda)", "v(pd)", "v(vref)", "v(vout)", RELEASED] + [
    f"{device}[{value}]" for device in DEVICES.values() for value in ("vds", "vdss")]


def pd_release(times, pd, vdda):
    """The first fall of the PD pin through half its high level, after a power-up with PD high."""
    level = max(pd)
    if level < 0.5:
        raise MeasureError("PD is never high")
    supply_up = crossing(times, vdda, SUPPLY_SETTLED * max(vdda), rising=True)
    if supply_up is None:
        raise MeasureError("VDDA never reaches its level")
    if value_at(times, pd, supply_up) < 0.5 * level:
        raise MeasureError("PD is not high when VDDA is up")
    when = crossing(times, pd, 0.5 * level, start=supply_up, rising=False)
    if when is None:
        raise MeasureError("PD is never released")
    if times[-1] - when < MIN_AFTER_RELEASE_S:
        raise MeasureError(f"run ends {1e6 * (times[-1] - when):.2f} us after the PD release")
    return when


def settled_vref(times, vref):
    """VREF at the end of the run, which must hold within 1% over the last two windows."""
    final = vref[-1]
    if not VREF_LOW <= final <= VREF_HIGH:
        raise MeasureError(f"VREF ends at {final:.4f} V, outside {VREF_LOW} to {VREF_HIGH} V")
    begin = times[-1] - 2 * WINDOW_S
    worst = max(abs(value - final) for time, value in zip(times, vref) if time >= begin)
    if worst > VREF_TOLERANCE * final:
        raise MeasureError(f"VREF moves by {1e3 * worst:.2f} mV over the last "
                           f"{1e6 * 2 * WINDOW_S:.0f} us, more than 1% of {final:.4f} V")
    return final


def single_release(released, vdda):
    count = release_count(released, vdda)
    if count != 1:
        raise MeasureError(f"the start-up cell released {count} times, not once")
    if released[-1] < 0.5 * vdda[-1]:
        raise MeasureError("the start-up cell is armed again at the end of the run")


def settled_vout(times, vout):
    """Mean VOUT over the last window, which must agree with the window before within 0.1 LSB."""
    end = times[-1]
    late = mean_over(times, vout, end - WINDOW_S, end)
    early = mean_over(times, vout, end - 2 * WINDOW_S, end - WINDOW_S)
    if abs(late - early) > VOUT_DRIFT_V:
        raise MeasureError(f"VOUT still moves by {1e3 * abs(late - early):.3f} mV over the last "
                           f"{1e6 * WINDOW_S:.0f} us")
    return late


def margins(table):
    """Vds - Vdsat of each device at the end of the run, in mV."""
    return {name: 1e3 * (table[f"{device}[vds]"][-1] - table[f"{device}[vdss]"][-1])
            for name, device in DEVICES.items()}


def main():
    table = read_table(run_dir() / "fullscale.dat", COLUMNS)
    times = table["scale"]
    release = pd_release(times, table["v(pd)"], table["v(vdda)"])
    print(f"fullscale: PD released at {1e6 * release:.3f} us", flush=True)
    single_release(table[RELEASED], table["v(vdda)"])
    vref = settled_vref(times, table["v(vref)"])
    print(f"fullscale: start-up released once, VREF settled at {vref:.5f} V", flush=True)
    vout = settled_vout(times, table["v(vout)"])
    figure("fs_v", vout)
    for name, value in margins(table).items():
        figure(f"margin_{name}_mv", value)


if __name__ == "__main__":
    run_main(main)
