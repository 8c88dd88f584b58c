"""Box temperature coefficient of VREF."""

from .data import MeasureError, figure, read_table, run_dir, run_main

T_ROOM = 27.0
T_COLD = -40.0
T_HOT = 125.0


def box_tc_ppm(temps, volts, t_ref=T_ROOM):
    """(max - min) / (V(t_ref) x temperature span), in ppm/C."""
    if len(temps) != len(volts) or len(temps) < 2:
        raise MeasureError("temperature and voltage lists differ or are too short")
    reference = [v for t, v in zip(temps, volts) if abs(t - t_ref) < 1e-6]
    if not reference:
        raise MeasureError(f"no point at {t_ref} C")
    if reference[0] <= 0:
        raise MeasureError(f"VREF at {t_ref} C is {reference[0]} V")
    span = max(temps) - min(temps)
    if span <= 0:
        raise MeasureError("no temperature span")
    return (max(volts) - min(volts)) / (reference[0] * span) * 1e6


def join_sweeps(cold, hot, t_cold=T_COLD, t_hot=T_HOT, t_ref=T_ROOM):
    """Check that both sweeps start at t_ref and reach their ends; join them."""
    for name, (temps, _), end in (("cold", cold, t_cold), ("hot", hot, t_hot)):
        if abs(temps[0] - t_ref) > 1e-6:
            raise MeasureError(f"{name} sweep starts at {temps[0]} C, not {t_ref} C")
        if abs(temps[-1] - end) > 0.01:
            raise MeasureError(f"{name} sweep stops at {temps[-1]} C before {end} C")
    if abs(cold[1][0] - hot[1][0]) > 1e-4:
        raise MeasureError("the two sweeps disagree at the room temperature")
    temps = list(reversed(cold[0])) + hot[0][1:]
    volts = list(reversed(cold[1])) + hot[1][1:]
    return temps, volts


def main():
    folder = run_dir()
    sweeps = []
    for name in ("tc_cold.dat", "tc_hot.dat"):
        table = read_table(folder / name)
        if len(table) != 3:
            raise MeasureError(f"{name}: expected two columns, temperature and VREF")
        names = [key for key in table if key != "scale"]
        sweeps.append((table[names[0]], table[names[1]]))
    temps, volts = join_sweeps(*sweeps)
    print(f"tc: {len(temps)} points from {temps[0]} to {temps[-1]} C", flush=True)
    figure("tc_ppm", box_tc_ppm(temps, volts))


if __name__ == "__main__":
    run_main(main)
